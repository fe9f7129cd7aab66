* det
.subckt det PAD VREF RST HOLD REPL VDD VSS

* vref decoupling, with the host's 1 kohm it takes out the carrier
XCF1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* divider, ac coupled to vref
* c2 is smaller than c1 because the follower's gate makes up the rest of the bottom
* capacitance. the coupling time constant is 2.2 ns at tt and at most 2.8 ns (ss_hot)
XC1 PAD div sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XC2 div VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRC div VREF VSS sky130_fd_pr__res_high_po_1p41 l=5

* threshold tap, the only trim of the calibration target
* 221/420 gives 0.744 V on the det bench at tt. the trip swing falls by about 2.2 V
* for each volt of tap and is not linear in the ratio
XRT1 VREF tap VSS sky130_fd_pr__res_high_po_0p69 l=221
XRT2 tap VSS VSS sky130_fd_pr__res_high_po_0p69 l=199
XCT tap VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bias, about 9 uA at tt
* mirror at L=6 so that the replica current matches the pull-up
XMB pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRB pb VSS VSS sky130_fd_pr__res_high_po_0p35 l=87

* reset inverter
XMI1 rstb RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI2 rstb RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.3 ps=2.3

* peak follower
* 96 um2 of gate for matching, at L=1 because a longer L raises the source-gate voltage
* and the load on the divider
XMF VSS div hraw hraw sky130_fd_pr__pfet_01v8_lvt L=1 W=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XMU hraw pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMP hraw rstb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.4 ps=1.4

* the follower's gate couples carrier onto hraw against this cap, and the mean of that
* ripple drifts over corners opposite to the clamp level. with 1.8 pF the det bench
* threshold spread over about 60 mV across corners, with 0.8 pF over about 25 mV
XCH hraw VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* replica follower, 4.5x the pull-up to match the peak follower's conduction current
XMRF VSS tap REPL REPL sky130_fd_pr__pfet_01v8_lvt L=1 W=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XMRU REPL pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=54 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9

* three-section hold ripple filter, the comparator's preamp input is the last one's cap.
* retune it together with the preamp's output caps
XRH1 hraw hmid VSS sky130_fd_pr__res_high_po_0p35 l=10
XCHM hmid VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRH2 hmid hlow VSS sky130_fd_pr__res_high_po_0p35 l=10
XCHL hlow VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRH3 hlow HOLD VSS sky130_fd_pr__res_high_po_0p35 l=6
XCRO REPL VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends det
