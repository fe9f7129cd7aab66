* rf_pad
.subckt rf_pad PAD VDDPA VSS

* esd clamps, grounded-gate nmos and supply-gate pmos, 8 fingers of 5 um
* their drain junctions stand in for the diodes, because the kit's junction diode models stall or run away in long transients here
XMN1 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=11.6 as=13.05 pd=50.32 ps=55.8
XMP1 PAD VDDPA VDDPA VDDPA sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=11.6 as=13.05 pd=50.32 ps=55.8

* pad bias at vddpa/2, 1.4 kohm against the 43 pF array gives about 60 ns
XR1 VDDPA PAD VSS sky130_fd_pr__res_high_po w=1 l=7.5
XR2 PAD VSS VSS sky130_fd_pr__res_high_po w=1 l=7.5

* pad metal and its ring, estimated
C1 PAD VSS 0.2p
.ends rf_pad
