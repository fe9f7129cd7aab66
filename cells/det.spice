* det
.subckt det PAD VREF RST HOLD REPL VDD VSS

* vref decoupling, with the host's 1 kohm it takes out the carrier
XCF1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* divider, ac coupled to vref
XC1 PAD div sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XC2 div VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XRC div VREF VSS sky130_fd_pr__res_high_po_1p41 l=7

* threshold tap, the only trim of the calibration target
* the trip swing rises with rtop/(rtop + rbot) over the divider ratio c1/(c1 + c2) and is not
* linear in it: 235/420 gave 0.61 V, 296/420 gave 0.89 V and 265/420 gives 0.75 V on the det bench at tt
XRT1 VREF tap VSS sky130_fd_pr__res_high_po_0p69 l=265
XRT2 tap VSS VSS sky130_fd_pr__res_high_po_0p69 l=155
XCT tap VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bias, about 6 uA at tt
XMB pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB pb VSS VSS sky130_fd_pr__res_high_po_0p35 l=130

* reset inverter
XMI1 rstb RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI2 rstb RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.3 ps=2.3

* peak follower
XMF VSS div hraw hraw sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=8 ad=2.32 as=2.9 pd=20.6 ps=25.8
XMU hraw pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=2 ad=0.58 as=1.16 pd=5.2 ps=10.3
XMP hraw rstb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCH hraw VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* replica follower, 4.5x the pull-up to match the peak follower's conduction current
XMRF VSS tap REPL REPL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=8 ad=2.32 as=2.9 pd=20.6 ps=25.8
XMRU REPL pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=18 nf=9 ad=2.9 as=2.9 pd=25.8 ps=25.8

* hold ripple filter, the comparator's preamp input is the second section's cap
XRH1 hraw hmid VSS sky130_fd_pr__res_high_po_0p35 l=20
XCHM hmid VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRH2 hmid HOLD VSS sky130_fd_pr__res_high_po_0p35 l=20
XCRO REPL VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends det
