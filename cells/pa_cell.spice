* pa_cell
.subckt pa_cell CKP CKN EN OUTP OUTN VDD VDDPA VSS

* enable gates, parked output high
* enable nfet doubled so the stack pulls down as fast as the clock pfet pulls up
XMAP1 ndp CKP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMAP2 ndp EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP3 ndp CKP stackp VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMAP4 stackp EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMAN1 ndn CKN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMAN2 ndn EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN3 ndn CKN stackn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMAN4 stackn EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* clock inverters
* weak pull-up delays the rising switch-node edge to match the falling one
XMAP5 ckbp ndp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP6 ckbp ndp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMAN5 ckbn ndn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN6 ckbn ndn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* break-before-make stage, p side
* the turn-on edge of each switch gate starts at a weak device here, which sets the dead time,
* and the two stages behind it restore a steep edge
* weak nfet (0.8 um) delays the pfet turn-on, weak pfet (0.85 um) the nfet turn-on.
* 0.65 and 0.7 um were right on the schematic, but the drawn cell loads these nodes more
* and the dead time nearly doubled at the slow corners
XMBP1 pdelp ckbp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMBP2 pdelp ckbp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBP3 ndelp ckbp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XMBP4 ndelp ckbp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* break-before-make stage, n side
XMBN1 pdeln ckbn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMBN2 pdeln ckbn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBN3 ndeln ckbn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XMBN4 ndeln ckbn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* pre-drivers, fan-out near 3
XMBP5 prepp pdelp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMBP6 prepp pdelp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP7 prenp ndelp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMBP8 prenp ndelp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMBN5 prepn pdeln VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMBN6 prepn pdeln VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN7 prenn ndeln VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMBN8 prenn ndeln VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* final stages, fan-out near 3.5 into the switch gates
XMCP1 pgatep prepp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=36 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
XMCP2 pgatep prepp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMCP3 ngatep prenp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMCP4 ngatep prenp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMCN1 pgaten prepn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=36 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
XMCN2 pgaten prepn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMCN3 ngaten prenn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMCN4 ngaten prenn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* switches, sizes from ribcoil.sizing (nfet 72 um, pfet 162 um, 4.5 um fingers, 2.6 W_opt)
XMSP1 sp pgatep VDDPA VDDPA sky130_fd_pr__pfet_01v8 L=0.15 W=162 nf=36 ad=46.98 as=46.98 pd=182.88 ps=182.88
XMSP2 sp ngatep VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=72 nf=16 ad=20.88 as=20.88 pd=81.28 ps=81.28
XMSN1 sn pgaten VDDPA VDDPA sky130_fd_pr__pfet_01v8 L=0.15 W=162 nf=36 ad=46.98 as=46.98 pd=182.88 ps=182.88
XMSN2 sn ngaten VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=72 nf=16 ad=20.88 as=20.88 pd=81.28 ps=81.28

* park link: a parked cell joins its two switch nodes, so that the edge current of one side's
* unit returns through the other side's unit and not through the low-side switches alone,
* which would take the parked nodes below -0.5 V at code 14. The odd finger count makes the
* mirror image of the sp stripes the sn stripes.
XMLK sp park sn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=121.5 nf=27 ad=35.235 as=35.235 pd=137.16 ps=137.16

* park gate: NOR of runp and runn, copies of NOT ngatep and NOT ngaten, so that the link
* holds until the cell's first switch edge. The copies sit beside the switches' gate spines
* and are small, because a long ngate wire or a large gate there moves the dead time; each
* drives its own pull-down of park, so that no long wire hangs on a weak node.
XMPK3 runp ngatep VDDPA VDDPA sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMPK5 runp ngatep VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK4 runn ngaten VDDPA VDDPA sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMPK6 runn ngaten VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK7 park runp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMPK8 park runn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* weak series pull-ups, since parking again is not timed
XMPK1 parkstack runp VDDPA VDDPA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMPK2 park runn parkstack VDDPA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* unit capacitors, top plate on the switch node
* each unit is four parallel 18.8 um squares, because the kit's generator stops at 30 um
XCP1 sp OUTP sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
XCP2 sp OUTP sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
XCP3 sp OUTP sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
XCP4 sp OUTP sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
XCN1 sn OUTN sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
XCN2 sn OUTN sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
XCN3 sn OUTN sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
XCN4 sn OUTN sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
.ends pa_cell
