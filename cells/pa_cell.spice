* pa_cell
.subckt pa_cell CKP CKN EN OUTP OUTN VDD VDDPA VSS

* enable gates, parked output high
XMAP1 ndp CKP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP2 ndp EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP3 ndp CKP stackp VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP4 stackp EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN1 ndn CKN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN2 ndn EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN3 ndn CKN stackn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN4 stackn EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pre-drivers, p side
* weak pull-up delays the pfet turn-on, weak pull-down delays the nfet turn-on
XMBP1 prepp ndp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBP2 prepp ndp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBP3 prenp ndp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBP4 prenp ndp VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pre-drivers, n side
XMBN1 prepn ndn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBN2 prepn ndn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBN3 prenn ndn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBN4 prenn ndn VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* final stages, p side
* pgate rises fast and falls slowly, ngate falls fast and rises slowly (break before make)
XMCP1 pgatep prepp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32
XMCP2 pgatep prepp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=2.9 as=2.9 pd=11.74 ps=11.74
XMCP3 ngatep prenp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=3 ad=3.48 as=3.48 pd=14.32 ps=14.32
XMCP4 ngatep prenp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

* final stages, n side
XMCN1 pgaten prepn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32
XMCN2 pgaten prepn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=2.9 as=2.9 pd=11.74 ps=11.74
XMCN3 ngaten prenn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=3 ad=3.48 as=3.48 pd=14.32 ps=14.32
XMCN4 ngaten prenn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

* switches, sizes from ribcoil.sizing (nfet 54 um, pfet 126 um, 4.5 um fingers)
XMSP1 sp pgatep VDDPA VDDPA sky130_fd_pr__pfet_01v8 L=0.15 W=126 nf=28 ad=36.54 as=36.54 pd=142.24 ps=142.24
XMSP2 sp ngatep VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=54 nf=12 ad=15.66 as=15.66 pd=60.96 ps=60.96
XMSN1 sn pgaten VDDPA VDDPA sky130_fd_pr__pfet_01v8 L=0.15 W=126 nf=28 ad=36.54 as=36.54 pd=142.24 ps=142.24
XMSN2 sn ngaten VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=54 nf=12 ad=15.66 as=15.66 pd=60.96 ps=60.96

* unit capacitors, top plate on the switch node
XCP sp OUTP sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCN sn OUTN sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6

* estimated wiring
* bottom plate 1414 um2 at 0.035 fF/um2 plus 10 fF of summing bus
CBP OUTP VSS 60f
CBN OUTN VSS 60f
* switch node strap to the top plate
CSP sp VSS 10f
CSN sn VSS 10f
* gate lines across the switch fingers
CGPP pgatep VSS 5f
CGNP ngatep VSS 3f
CGPN pgaten VSS 5f
CGNN ngaten VSS 3f
.ends pa_cell
