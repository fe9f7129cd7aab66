* cmp
.subckt cmp INP INN CLK OUT VDD VSS

* tail and input pair
XM0 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=5.2 ps=10.3
XM1 xn INP tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=10.3 ps=15.5
XM2 xp INN tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=10.3 ps=15.5

* latch
XM3 outn outp xn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XM4 outp outn xp VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XM5 outn outp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XM6 outp outn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.6 ps=4.6

* precharge
XM7 outn CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM8 outp CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM9 xn CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM10 xp CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* sr latch, outn low sets q
XM11 q outn VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM12 q qb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM13 q outn sq VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM14 sq qb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM15 qb outp VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM16 qb q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM17 qb outp sqb VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM18 sqb q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* output
XM19 OUT qb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM20 OUT qb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends cmp
