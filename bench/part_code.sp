ribcoil part_code: code 12, from the arrays' running average
.include bench/board.spice
.include ip/ribcoil.spice
.include bench/host.spice

* logic side held at code 12 (cells 12 to 14 parked), detector in reset, comparator idle
XIP ckp ckn outp outn vref vddpa vdd vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss
+ vdd vss logic_cmp vss vss vss vss vss
+ vss done code0 code1 code2 code3 low ribcoil

* enabled units start with no dc across them, parked ones with their switch nodes at ground
.ic v(outp)={vdd/2} v(outn)={vdd/2}
.ic v(xip.sump0)={vdd/2} v(xip.sumn0)={vdd/2} v(xip.sump1)={vdd/2} v(xip.sumn1)={vdd/2}
.ic v(xip.sump2)={vdd/2} v(xip.sumn2)={vdd/2} v(xip.sump3)={vdd/2} v(xip.sumn3)={vdd/2}
.ic v(xip.sump4)={vdd/2} v(xip.sumn4)={vdd/2} v(xip.sump5)={vdd/2} v(xip.sumn5)={vdd/2}
.ic v(xip.sump6)={vdd/2} v(xip.sumn6)={vdd/2} v(xip.sump7)={vdd/2} v(xip.sumn7)={vdd/2}
.ic v(xip.sump8)={vdd/2} v(xip.sumn8)={vdd/2} v(xip.sump9)={vdd/2} v(xip.sumn9)={vdd/2}
.ic v(xip.sump10)={vdd/2} v(xip.sumn10)={vdd/2} v(xip.sump11)={vdd/2} v(xip.sumn11)={vdd/2}
.ic v(xip.sump12)={vdd/2} v(xip.sumn12)={vdd/2} v(xip.sump13)={vdd/2} v(xip.sumn13)={vdd/2}
.ic v(xip.sump14)={vdd/2} v(xip.sumn14)={vdd/2}
.ic v(xip.xcell0.sp)={vdd/2} v(xip.xcell0.sn)={vdd/2} v(xip.xcell1.sp)={vdd/2} v(xip.xcell1.sn)={vdd/2}
.ic v(xip.xcell2.sp)={vdd/2} v(xip.xcell2.sn)={vdd/2} v(xip.xcell3.sp)={vdd/2} v(xip.xcell3.sn)={vdd/2}
.ic v(xip.xcell4.sp)={vdd/2} v(xip.xcell4.sn)={vdd/2} v(xip.xcell5.sp)={vdd/2} v(xip.xcell5.sn)={vdd/2}
.ic v(xip.xcell6.sp)={vdd/2} v(xip.xcell6.sn)={vdd/2} v(xip.xcell7.sp)={vdd/2} v(xip.xcell7.sn)={vdd/2}
.ic v(xip.xcell8.sp)={vdd/2} v(xip.xcell8.sn)={vdd/2} v(xip.xcell9.sp)={vdd/2} v(xip.xcell9.sn)={vdd/2}
.ic v(xip.xcell10.sp)={vdd/2} v(xip.xcell10.sn)={vdd/2} v(xip.xcell11.sp)={vdd/2} v(xip.xcell11.sn)={vdd/2}
.ic v(xip.xcell12.sp)=0 v(xip.xcell12.sn)=0 v(xip.xcell13.sp)=0 v(xip.xcell13.sn)=0
.ic v(xip.xcell14.sp)=0 v(xip.xcell14.sn)=0

* the last 40 periods are kept; the slowest loop mode is near 12 ns
* klu is about a fifth faster here and gives the same figures to 0.001 dB
.option klu
.tran 2p 150n 105n 5p
.control
save v(outp) v(outn) v(xnet.coila) v(boardn) v(supplypa) v(supplydrv) i(vpa) i(vdrv)
save v(xip.xcell0.sp) v(xip.xcell0.sn) v(xip.xcell11.sp) v(xip.xcell11.sn)
save v(xip.xcell12.sp) v(xip.xcell12.sn) v(xip.xcell13.sp) v(xip.xcell13.sn)
save v(xip.xcell14.sp) v(xip.xcell14.sn)
run
write part_code.raw
.endc
.end
