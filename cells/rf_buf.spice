* rf_buf
.subckt rf_buf INP INN CKP CKN VDD VSS

* input inverters
XMIP1 midp INP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMIP2 midp INP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIN1 midn INN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMIN2 midn INN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cross-coupled pair holds the two phases complementary and aligned
* half the input inverters' strength: a third of it left 12.5 ps of the host's skew at
* ss_hot, and two thirds overshot to 9.9 ps the other way at ss_cold
XMXP1 midn midp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMXP2 midn midp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMXN1 midp midn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMXN2 midp midn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bus drivers
* each bus is driven from the opposite latch node through two stages, so CKP still follows INP
XMMP1 drvp midn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMMP2 drvp midn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMN1 drvn midp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMMN2 drvn midp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOP1 CKP drvp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=28 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMOP2 CKP drvp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
XMON1 CKN drvn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=28 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMON2 CKN drvn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74

.ends rf_buf
