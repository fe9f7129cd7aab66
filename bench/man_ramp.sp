ribcoil man_ramp: manual mode from parked cells to CODE_IN = 15, logic acting through d_cosim
.include bench/board.spice
.include ip/ribcoil.spice
.include bench/host.spice
.include bench/logic.spice

* host clock and enable, 100 MHz; en rises 2.5 ns before a clock edge
Vclk clk_host 0 PULSE({vdd} 0 0 100p 100p 4.9n 10n)
Ven en_host 0 PWL(0 {vdd} 7.5n {vdd} 7.6n 0)
XHOSTCLK clk_host clk hostvdd host_driver
XHOSTEN en_host en hostvdd host_driver

* MAN high and CODE_IN = 15 before EN, TRIM zero; the host inverters invert
Vhigh high_host 0 0
Vlow low_host 0 {vdd}
XHOSTMAN high_host man hostvdd host_driver
XHOSTCI0 high_host code_in0 hostvdd host_driver
XHOSTCI1 high_host code_in1 hostvdd host_driver
XHOSTCI2 high_host code_in2 hostvdd host_driver
XHOSTCI3 high_host code_in3 hostvdd host_driver
XHOSTTR0 low_host trim0 hostvdd host_driver
XHOSTTR1 low_host trim1 hostvdd host_driver
XHOSTTR2 low_host trim2 hostvdd host_driver

* fifteen steps of 100 ns after the synchroniser; DONE near 1.53 us. The run stops off the
* 10 ns clock grid, because ngspice failed its last step when the stop fell on a clock edge
.option method=trap klu minbreak=0.1p
.tran 2p 1605n 0 10p
.control
save v(xnet.coila) v(boardn) v(outp) v(outn) v(done) v(en) v(hostvdd) v(low)
save v(code0) v(code1) v(code2) v(code3) v(xip.hold) v(xip.det_rst) v(xip.cmp_clk)
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  save v(xip.xcell{$cell}.sp) v(xip.xcell{$cell}.sn) v(xip.sump{$cell}) v(xip.sumn{$cell})
end
run
write man_ramp.raw
.endc
.end
