ribcoil cal: calibration from EN rising, logic acting through d_cosim
.include bench/board.spice
.include ip/ribcoil.spice
.include bench/host.spice

* host clock and enable, 100 MHz; en rises 2.5 ns before a clock edge
Vclk clk_host 0 PULSE({vdd} 0 0 100p 100p 4.9n 10n)
Ven en_host 0 PWL(0 {vdd} 7.5n {vdd} 7.6n 0)
XHOSTCLK clk_host clk hostvdd host_driver
XHOSTEN en_host en hostvdd host_driver

* automatic mode: MAN low, CODE_IN and TRIM zero (the host inverters invert)
Vmodes modes_host 0 {vdd}
XHOSTMAN modes_host man hostvdd host_driver
XHOSTCI0 modes_host code_in0 hostvdd host_driver
XHOSTCI1 modes_host code_in1 hostvdd host_driver
XHOSTCI2 modes_host code_in2 hostvdd host_driver
XHOSTCI3 modes_host code_in3 hostvdd host_driver
XHOSTTR0 modes_host trim0 hostvdd host_driver
XHOSTTR1 modes_host trim1 hostvdd host_driver
XHOSTTR2 modes_host trim2 hostvdd host_driver

* calibration logic
ain [trim2 trim1 trim0 code_in3 code_in2 code_in1 code_in0 man logic_cmp en clk]
+ [trim2_d trim1_d trim0_d code_in3_d code_in2_d code_in1_d code_in0_d man_d cmp_d en_d clk_d] bridge_in
.model bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acal [trim2_d trim1_d trim0_d code_in3_d code_in2_d code_in1_d code_in0_d man_d cmp_d en_d clk_d]
+ [low_d done_d cmp_clk_d det_rst_d code3_d code2_d code1_d code0_d
+ therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d] cal_logic
.model cal_logic d_cosim (simulation="$ROOT/build/cosim/ribcoil_cal_cosim.so" delay=100p)
aout [low_d done_d cmp_clk_d det_rst_d code3_d code2_d code1_d code0_d
+ therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d]
+ [logic_low logic_done logic_cmpclk logic_detrst logic_code3 logic_code2 logic_code1 logic_code0
+ logic_therm14 logic_therm13 logic_therm12 logic_therm11 logic_therm10 logic_therm9 logic_therm8 logic_therm7 logic_therm6 logic_therm5 logic_therm4 logic_therm3 logic_therm2 logic_therm1 logic_therm0] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

XIP ckp ckn outp outn vref vddpa vdd vss
+ logic_therm0 logic_therm1 logic_therm2 logic_therm3 logic_therm4 logic_therm5 logic_therm6 logic_therm7 logic_therm8 logic_therm9 logic_therm10 logic_therm11 logic_therm12 logic_therm13 logic_therm14
+ logic_detrst logic_cmpclk logic_cmp logic_done logic_code0 logic_code1 logic_code2 logic_code3
+ logic_low done code0 code1 code2 code3 low ribcoil

.save v(xnet.coila) v(boardn) v(outp) v(outn) v(done) v(en) v(hostvdd) v(code0) v(code1) v(code2) v(code3)
.save v(xip.hold) v(xip.repl) v(xip.cmp_clk) v(xip.det_rst) v(xip.cmp_out)
* trapezoidal integration on purpose, because gear's numerical damping takes power out
* of the high-Q tank. A 10 ps maximum step holds code and coil power within 0.02 dB of
* a 5 ps run at tt.
* a logic event once put a time point 1 fs before a clock corner (100 ns, ff at 1.62 V
* and -20 C, one mismatch sample). with XSPICE and a 10 ps maximum step, breakpoints merge
* only within 1e-21 s, so the solver had to step that 1 fs and failed. 0.1 ps merges them
.option method=trap klu minbreak=0.1p

* the final code is applied near 310 ns and the coil settles with a time constant under 8 ns,
* so the last 20 periods before 390 ns carry its settled power
.tran 2p 390n 0 10p
.control

* supplies and the nodes that move, for the figures at the calibrated code
save v(supplypa) v(supplydrv) i(vpa) i(vdrv)
save v(vdd) v(vddpa) v(vss)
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
save v(xip.xdet.div) v(xip.vref_in) v(xip.xdecap.damp) v(xip.xdecap.damppa)

run
write cal.raw
let vhalf = 0.5 * v(hostvdd)[0]
meas tran t_en when v(en)=$&vhalf rise=1 > /dev/null
meas tran t_done when v(done)=$&vhalf rise=1 > /dev/null
let t_done_ns = (t_done - t_en) * 1e9
echo t_done_ns = $&t_done_ns
.endc
.end
