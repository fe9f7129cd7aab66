* decap
.subckt decap VDD VDDPA VSS

* switch supply, 0.64 nF in 80 pF plates
XC1 VDDPA VSS sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XC2 VDDPA VSS sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XC3 VDDPA VSS sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XC4 VDDPA VSS sky130_fd_pr__cap_mim_m3_1 w=200 l=200

* half of it behind 1.2 ohm to damp the bond wire and decap resonance near 200 MHz
XC5 VDDPA damppa sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XC6 VDDPA damppa sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XC7 VDDPA damppa sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XC8 VDDPA damppa sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XR1 damppa VSS sky130_fd_pr__res_generic_po w=40 l=1

* driver supply, 0.32 nF
XC9 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XC10 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XC11 VDD damp sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XC12 VDD damp sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XR2 damp VSS sky130_fd_pr__res_generic_po w=30 l=1
.ends decap
