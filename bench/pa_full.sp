ribcoil pa_full: full code, from the arrays' running average
.include bench/board.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ip/ribcoil.spice

* supplies, the chip's through bond wires
Vpa supplypa 0 {vdd}
Vdrv supplydrv 0 {vdd}
Vhost hostvdd 0 {vdd}
XSUP vddpa vdd vss supplypa supplydrv supply_package

* host carrier, 990 MHz with 50 ps edges through kit inverters
Vckp ckp_host 0 PULSE(0 {vdd} 0 50p 50p 455.05p 1.010101n)
Vckn ckn_host 0 PULSE({vdd} 0 0 50p 50p 455.05p 1.010101n)
XHOSTP ckn_host ckp hostvdd host_driver
XHOSTN ckp_host ckn hostvdd host_driver

* host reference
Vref vref_host 0 0.6
Rref vref_host vref 1k
Cref vref 0 1p

* logic side held at full code, detector in reset, comparator idle
XIP ckp ckn outp outn vref vddpa vdd vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vss logic_cmp vss vss vss vss vss
+ done code0 code1 code2 code3 ribcoil

* pin loads
XLdone done 0 0 hostvdd hostvdd done_load sky130_fd_sc_hd__inv_1
XLcode0 code0 0 0 hostvdd hostvdd code0_load sky130_fd_sc_hd__inv_1
XLcode1 code1 0 0 hostvdd hostvdd code1_load sky130_fd_sc_hd__inv_1
XLcode2 code2 0 0 hostvdd hostvdd code2_load sky130_fd_sc_hd__inv_1
XLcode3 code3 0 0 hostvdd hostvdd code3_load sky130_fd_sc_hd__inv_1

XPKG outp outn boardp boardn rf_package
XNET boardp boardn network

* start every unit with no dc across it
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(xip.sump)={vdd/2} v(xip.sumn)={vdd/2}
.ic v(xip.xcell0.sp)={vdd/2} v(xip.xcell0.sn)={vdd/2} v(xip.xcell1.sp)={vdd/2} v(xip.xcell1.sn)={vdd/2}
.ic v(xip.xcell2.sp)={vdd/2} v(xip.xcell2.sn)={vdd/2} v(xip.xcell3.sp)={vdd/2} v(xip.xcell3.sn)={vdd/2}
.ic v(xip.xcell4.sp)={vdd/2} v(xip.xcell4.sn)={vdd/2} v(xip.xcell5.sp)={vdd/2} v(xip.xcell5.sn)={vdd/2}
.ic v(xip.xcell6.sp)={vdd/2} v(xip.xcell6.sn)={vdd/2} v(xip.xcell7.sp)={vdd/2} v(xip.xcell7.sn)={vdd/2}
.ic v(xip.xcell8.sp)={vdd/2} v(xip.xcell8.sn)={vdd/2} v(xip.xcell9.sp)={vdd/2} v(xip.xcell9.sn)={vdd/2}
.ic v(xip.xcell10.sp)={vdd/2} v(xip.xcell10.sn)={vdd/2} v(xip.xcell11.sp)={vdd/2} v(xip.xcell11.sn)={vdd/2}
.ic v(xip.xcell12.sp)={vdd/2} v(xip.xcell12.sn)={vdd/2} v(xip.xcell13.sp)={vdd/2} v(xip.xcell13.sn)={vdd/2}
.ic v(xip.xcell14.sp)={vdd/2} v(xip.xcell14.sn)={vdd/2}

* the last 40 periods are kept; the slowest loop mode is near 12 ns
.tran 2p 150n 105n 5p
.control
run
write pa_full.raw
.endc
.end
