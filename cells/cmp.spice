* cmp
.subckt cmp INP INN CLK OUT VDD VSS

* preamp bias, its resistor tracks the loads. it is drawn as 14 segments in series,
* each shortened to keep the total with the extra contact resistance
XRB1 VDD rb1 VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XRB4 rb3 rb4 VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XRB5 rb4 rb5 VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XRB6 rb5 rb6 VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XRB7 rb6 rb7 VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XRB8 rb7 rb8 VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XRB9 rb8 rb9 VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XRB10 rb9 rb10 VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XRB11 rb10 rb11 VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XRB12 rb11 rb12 VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XRB13 rb12 rb13 VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XRB14 rb13 nb VSS sky130_fd_pr__res_high_po_0p35 l=9.72
XMB nb nb VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamp, gain about 6, cascoded so the latch kick cannot reach hold and repl.
* the capacitance at an and ap sets its lag near that of a two-period mean of hold;
* retune it together with the detector's hold filter. the drawn wiring adds about
* 12.5 fF a side to the mims, so the schematic alone lags less than the extraction
* input pair 32 um2 a side for matching, drawn as two halves a side in common centroid
* between two dummies
XMT ptail nb VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XMA1A cn INP ptail VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMA1B cn INP ptail VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMA2A cp INN ptail VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMA2B cp INN ptail VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMDA VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDB VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1 an VDD cn VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=10.3 ps=15.5
XMC2 ap VDD cp VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=10.3 ps=15.5
* loads of four segments each, shortened as the bias resistor is
XRL1A VDD rl11 VSS sky130_fd_pr__res_high_po_0p69 l=9.9
XRL1B rl11 rl12 VSS sky130_fd_pr__res_high_po_0p69 l=9.9
XRL1C rl12 rl13 VSS sky130_fd_pr__res_high_po_0p69 l=9.9
XRL1D rl13 an VSS sky130_fd_pr__res_high_po_0p69 l=9.9
XRL2A VDD rl21 VSS sky130_fd_pr__res_high_po_0p69 l=9.9
XRL2B rl21 rl22 VSS sky130_fd_pr__res_high_po_0p69 l=9.9
XRL2C rl22 rl23 VSS sky130_fd_pr__res_high_po_0p69 l=9.9
XRL2D rl23 ap VSS sky130_fd_pr__res_high_po_0p69 l=9.9
XCA1 an VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCA2 ap VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4

* tail and input pair, inverted by the preamp
XM0 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=5.2 ps=10.3
XM1 xn ap tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=10.3 ps=15.5
XM2 xp an tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=10.3 ps=15.5

* latch, nfets at L=0.3 for matching because the preamp divides their offset only by its gain
XM3 outn outp xn VSS sky130_fd_pr__nfet_01v8 L=0.3 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 outp outn xp VSS sky130_fd_pr__nfet_01v8 L=0.3 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 outn outp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XM6 outp outn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.6 ps=4.6

* precharge
XM7 outn CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM8 outp CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM9 xn CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM10 xp CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* buffers, the sr latch state must not load outn and outp unequally
XMB1 sn outn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMB2 sn outn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMB3 sp outp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMB4 sp outp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* sr latch of two nor gates, outn falling sets q
XM11 qb sn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
XM12 qb q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
XM13 sqb sn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM14 qb q sqb VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM15 q sp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
XM16 q qb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
XM17 sq sp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM18 q qb sq VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* output
XM19 OUT qb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM20 OUT qb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends cmp
