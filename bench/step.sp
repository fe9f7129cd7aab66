ribcoil step: one ramp step from code 14 to 15 at the largest amplitude
.include bench/board.spice
.include ip/ribcoil.spice
.include bench/host.spice

* cell 14 enabled by the host through a kit inverter, 40 ns after the start
Vstep step_host 0 PWL(0 {vdd} 40n {vdd} 40.05n 0)
XHOSTSTEP step_host logic_therm14 hostvdd host_driver

* cells 0 to 13 enabled, detector in reset, comparator idle
XIP ckp ckn outp outn vref vddpa vdd vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd logic_therm14
+ vdd vss logic_cmp vss vss vss vss vss
+ vss done code0 code1 code2 code3 low ribcoil

* code 14's running average: no dc across an enabled unit, and vdd/2 across the parked one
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
.ic v(xip.xcell12.sp)={vdd/2} v(xip.xcell12.sn)={vdd/2} v(xip.xcell13.sp)={vdd/2} v(xip.xcell13.sn)={vdd/2}
.ic v(xip.xcell14.sp)=0 v(xip.xcell14.sn)=0

* the record starts at 30 ns, when the coil has come within e^-2.5 of code 14's
* amplitude from its start at zero current, and so keeps ten settled periods before the
* step. The step's common mode decays with about 66 ns and the coil settles within
* about 50 ns, so the pads' extremes are past at 100 ns.
.option klu
.tran 2p 100n 30n 5p
.control

* nodes that move
save v(outp) v(outn) v(vdd) v(vddpa) v(vss)
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  foreach net sp sn ngatep ngaten pgatep pgaten prenp prenn prepp prepn ndelp ndeln pdelp pdeln ckbp ckbn ndp ndn stackp stackn park runp runn parkstack
    save v(xip.xcell{$cell}.{$net})
  end
  foreach ladder sump sumn ckp ckn en
    save v(xip.{$ladder}{$cell})
  end
end
foreach cell 0 1 2 3 4 5 6 8 9 10 11 12 13 14
  save v(xip.vddpa{$cell}) v(xip.vss{$cell})
end
save v(xip.xbuf.midp) v(xip.xbuf.midn) v(xip.xbuf.drvp) v(xip.xbuf.drvn)
save v(xip.xdet.div) v(xip.hold) v(xip.repl) v(xip.vref_in) v(xip.det_rst) v(xip.cmp_clk) v(xip.cmp_out)
save v(xip.xdecap.damp) v(xip.xdecap.damppa)

run
write step.raw
.endc
.end
