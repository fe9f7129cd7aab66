ribcoil trim_ramp: calibration at TRIM -4, then TRIM +3 after DONE, logic acting through d_cosim
.include bench/board.spice
.include ip/ribcoil.spice
.include bench/host.spice
.include bench/logic.spice

* host clock and enable, 100 MHz; en rises 2.5 ns before a clock edge
Vclk clk_host 0 PULSE({vdd} 0 0 100p 100p 4.9n 10n)
Ven en_host 0 PWL(0 {vdd} 7.5n {vdd} 7.6n 0)
XHOSTCLK clk_host clk hostvdd host_driver
XHOSTEN en_host en hostvdd host_driver

* automatic mode; TRIM -4 (100) at EN, +3 (011) from 800 ns, between clock edges.
* the host inverters invert, so each source is the pin's complement
Vlow low_host 0 {vdd}
Vtrim2 trim2_host 0 PWL(0 0 802.5n 0 802.6n {vdd})
Vtrim1 trim1_host 0 PWL(0 {vdd} 802.5n {vdd} 802.6n 0)
XHOSTMAN low_host man hostvdd host_driver
XHOSTCI0 low_host code_in0 hostvdd host_driver
XHOSTCI1 low_host code_in1 hostvdd host_driver
XHOSTCI2 low_host code_in2 hostvdd host_driver
XHOSTCI3 low_host code_in3 hostvdd host_driver
XHOSTTR0 trim1_host trim0 hostvdd host_driver
XHOSTTR1 trim1_host trim1 hostvdd host_driver
XHOSTTR2 trim2_host trim2 hostvdd host_driver

* the search ends near 310 ns and ramps down four cells by about 710 ns; the ramp up
* from the trim change at 800 ns takes eight cells, so DONE rises again near 1.63 us. The
* run stops off the 10 ns clock grid, as man_ramp does
.option method=trap klu minbreak=0.1p
.tran 2p 1705n 0 10p
.control
save v(xnet.coila) v(boardn) v(outp) v(outn) v(done) v(en) v(hostvdd) v(low)
save v(code0) v(code1) v(code2) v(code3) v(xip.hold) v(xip.det_rst) v(xip.cmp_clk)
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  save v(xip.xcell{$cell}.sp) v(xip.xcell{$cell}.sn) v(xip.sump{$cell}) v(xip.sumn{$cell})
end
run
write trim_ramp.raw
.endc
.end
