* det
.subckt det PAD VREF RST HOLD REPL VDD VSS

* vref decoupling, with the host's 1 kohm it takes out the carrier
XCF1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* divider, ac coupled to vref, both top plates on div so that the node stays on metal4
* c2 is smaller than c1 because the follower's gate makes up the rest of the bottom
* capacitance. the coupling time constant is 2.2 ns at tt and at most 2.8 ns (ss_hot)
XC1 div PAD sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XC2 div VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRC div VREF VSS sky130_fd_pr__res_high_po_1p41 l=5

* threshold tap, the only trim of the calibration target, in units of 4.775 um. one unit
* moves the drawn det's threshold by 16.8 mV (0.195 dB) at tt. upper arm from vref, lower
* arm to vss. 46/42 puts the extracted det bench within 7 mV of the schematic's 0.744 V.
* the trip swing falls by about 2.5 V for each volt of tap and is not linear in the ratio
XRT1_1 VREF tu1 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_2 tu1 tu2 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_3 tu2 tu3 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_4 tu3 tu4 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_5 tu4 tu5 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_6 tu5 tu6 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_7 tu6 tu7 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_8 tu7 tu8 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_9 tu8 tu9 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_10 tu9 tu10 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_11 tu10 tu11 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_12 tu11 tu12 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_13 tu12 tu13 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_14 tu13 tu14 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_15 tu14 tu15 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_16 tu15 tu16 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_17 tu16 tu17 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_18 tu17 tu18 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_19 tu18 tu19 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_20 tu19 tu20 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_21 tu20 tu21 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_22 tu21 tu22 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_23 tu22 tu23 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_24 tu23 tu24 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_25 tu24 tu25 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_26 tu25 tu26 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_27 tu26 tu27 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_28 tu27 tu28 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_29 tu28 tu29 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_30 tu29 tu30 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_31 tu30 tu31 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_32 tu31 tu32 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_33 tu32 tu33 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_34 tu33 tu34 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_35 tu34 tu35 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_36 tu35 tu36 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_37 tu36 tu37 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_38 tu37 tu38 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_39 tu38 tu39 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_40 tu39 tu40 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_41 tu40 tu41 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_42 tu41 tu42 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_43 tu42 tu43 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_44 tu43 tu44 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_45 tu44 tu45 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT1_46 tu45 tap VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_1 tap tl1 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_2 tl1 tl2 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_3 tl2 tl3 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_4 tl3 tl4 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_5 tl4 tl5 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_6 tl5 tl6 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_7 tl6 tl7 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_8 tl7 tl8 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_9 tl8 tl9 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_10 tl9 tl10 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_11 tl10 tl11 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_12 tl11 tl12 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_13 tl12 tl13 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_14 tl13 tl14 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_15 tl14 tl15 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_16 tl15 tl16 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_17 tl16 tl17 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_18 tl17 tl18 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_19 tl18 tl19 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_20 tl19 tl20 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_21 tl20 tl21 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_22 tl21 tl22 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_23 tl22 tl23 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_24 tl23 tl24 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_25 tl24 tl25 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_26 tl25 tl26 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_27 tl26 tl27 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_28 tl27 tl28 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_29 tl28 tl29 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_30 tl29 tl30 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_31 tl30 tl31 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_32 tl31 tl32 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_33 tl32 tl33 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_34 tl33 tl34 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_35 tl34 tl35 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_36 tl35 tl36 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_37 tl36 tl37 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_38 tl37 tl38 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_39 tl38 tl39 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_40 tl39 tl40 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_41 tl40 tl41 VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRT2_42 tl41 VSS VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRTD1 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XRTD2 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=4.775
XCT tap VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bias, about 9 uA at tt
XRB1 pb rb1 VSS sky130_fd_pr__res_high_po_0p35 l=21.75
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po_0p35 l=21.75
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po_0p35 l=21.75
XRB4 rb3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=21.75

* mirror in unit fingers of 6/6 at L=6, so that the replica current matches the pull-up
XMB pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMU1 hraw pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMU2 hraw pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRU1 REPL pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRU2 REPL pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRU3 REPL pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRU4 REPL pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRU5 REPL pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRU6 REPL pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRU7 REPL pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRU8 REPL pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRU9 REPL pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=6 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* reset inverter
XMI1 rstb RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI2 rstb RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.3 ps=2.3

* peak follower, two halves in wells of their own tied to hraw
* 96 um2 of gate for matching, at L=1 because a longer L raises the source-gate voltage
* and the load on the divider
XMF1 VSS div hraw hraw sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMF2 VSS div hraw hraw sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMP hraw rstb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.4 ps=1.4

* the follower's gate couples carrier onto hraw against this cap, and the mean of that
* ripple drifts over corners opposite to the clamp level. with 1.8 pF the det bench
* threshold spread over about 60 mV across corners, with 0.8 pF over about 25 mV
XCH hraw VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* replica follower, 4.5x the pull-up to match the peak follower's conduction current
XMRF1 VSS tap REPL REPL sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMRF2 VSS tap REPL REPL sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* dummy wells at the ends of the follower row
XMFD1 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMFD2 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* three-section hold ripple filter, the comparator's preamp input is the last one's cap.
* retune it together with the preamp's output caps
XRH1 hraw hmid VSS sky130_fd_pr__res_high_po_0p35 l=10
XCHM hmid VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRH2 hmid hlow VSS sky130_fd_pr__res_high_po_0p35 l=10
XCHL hlow VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRH3 hlow HOLD VSS sky130_fd_pr__res_high_po_0p35 l=6
XCRO REPL VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends det
