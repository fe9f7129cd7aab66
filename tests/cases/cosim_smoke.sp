ribcoil_cal through d_cosim, kit cells on every pin

.include kit.spice

.param vdd=1.8
.temp 27

vdd vdd 0 {vdd}

* host clock and enable
* both sources are inverted by the kit inverters. EN rises 2.5 ns before a CLK edge,
* drops at 400 ns, and rises again at 502.5 ns to show a full restart.
vclk clk_host 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
ven en_host 0 pwl(0 {vdd} 52.5n {vdd} 52.6n 0 400n 0 400.1n {vdd} 502.5n {vdd} 502.6n 0)
xclk clk_host 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xen en_host 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
cclk clk 0 5f
cen en 0 5f

* automatic mode: MAN low, CODE_IN and TRIM zero
vmodes modes_host 0 {vdd}
xman modes_host 0 0 vdd vdd man sky130_fd_sc_hd__inv_2
xci0 modes_host 0 0 vdd vdd code_in0 sky130_fd_sc_hd__inv_2
xci1 modes_host 0 0 vdd vdd code_in1 sky130_fd_sc_hd__inv_2
xci2 modes_host 0 0 vdd vdd code_in2 sky130_fd_sc_hd__inv_2
xci3 modes_host 0 0 vdd vdd code_in3 sky130_fd_sc_hd__inv_2
xtr0 modes_host 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_2
xtr1 modes_host 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_2
xtr2 modes_host 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_2

* input bridges
ain [trim2 trim1 trim0 code_in3 code_in2 code_in1 code_in0 man cmp en clk]
+ [trim2_d trim1_d trim0_d code_in3_d code_in2_d code_in1_d code_in0_d man_d cmp_d en_d clk_d] bridge_in
.model bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic
acal [trim2_d trim1_d trim0_d code_in3_d code_in2_d code_in1_d code_in0_d man_d cmp_d en_d clk_d]
+ [low_d done_d cmp_clk_d det_rst_d code3_d code2_d code1_d code0_d
+  therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d
+  therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d] cal_logic
.model cal_logic d_cosim (simulation="../cosim/ribcoil_cal_cosim.so" delay=100p)

* output bridges
aout [low_d done_d cmp_clk_d det_rst_d code3_d code2_d code1_d code0_d
+  therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d
+  therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d]
+ [low_l done_l cmp_clk_l det_rst_l code3_l code2_l code1_l code0_l
+  therm14_l therm13_l therm12_l therm11_l therm10_l therm9_l therm8_l therm7_l
+  therm6_l therm5_l therm4_l therm3_l therm2_l therm1_l therm0_l] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* output drivers
.subckt driver in out vdd
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
cload out 0 10f
.ends
xdone done_l done vdd driver
xlow low_l low vdd driver
xcmp_clk cmp_clk_l cmp_clk vdd driver
xdet_rst det_rst_l det_rst vdd driver
xcode3 code3_l code3 vdd driver
xcode2 code2_l code2 vdd driver
xcode1 code1_l code1 vdd driver
xcode0 code0_l code0 vdd driver
xtherm14 therm14_l therm14 vdd driver
xtherm13 therm13_l therm13 vdd driver
xtherm12 therm12_l therm12 vdd driver
xtherm11 therm11_l therm11 vdd driver
xtherm10 therm10_l therm10 vdd driver
xtherm9 therm9_l therm9 vdd driver
xtherm8 therm8_l therm8 vdd driver
xtherm7 therm7_l therm7 vdd driver
xtherm6 therm6_l therm6 vdd driver
xtherm5 therm5_l therm5 vdd driver
xtherm4 therm4_l therm4 vdd driver
xtherm3 therm3_l therm3 vdd driver
xtherm2 therm2_l therm2 vdd driver
xtherm1 therm1_l therm1 vdd driver
xtherm0 therm0_l therm0 vdd driver

* comparator stand-in
* the swing exceeds the threshold exactly when cell 11 (therm10) is on, so the search
* must end at code 10. A kit flop clocked by cmp_clk holds the decision like the
* comparator's latch, so sampling cmp on the wrong edge reads the previous trial.
xswing therm10 0 0 vdd vdd below sky130_fd_sc_hd__inv_2
xlatch cmp_clk below 0 0 vdd vdd decision sky130_fd_sc_hd__dfxtp_1
xcmp decision 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2
ccmp cmp 0 5f

.control
save en clk done cmp_clk det_rst cmp code3 code2 code1 code0
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0
tran 20p 850n 0 50p

let half = 0.9

* start-up
* d_cosim drives every output low until its first step, so det_rst rises only then.
meas tran t_det_rst_up when v(det_rst)=0.9 rise=1

* first calibration
meas tran t_done trig v(en) val=0.9 rise=1 targ v(done) val=0.9 rise=1
meas tran t_strobe trig v(cmp_clk) val=0.9 rise=1 targ v(cmp_clk) val=0.9 fall=1
meas tran t_settle trig v(therm7) val=0.9 rise=1 targ v(det_rst) val=0.9 fall=1
meas tran t_acquire trig v(det_rst) val=0.9 fall=1 targ v(cmp_clk) val=0.9 rise=1
meas tran t_trial trig v(cmp_clk) val=0.9 fall=1 targ v(cmp_clk) val=0.9 fall=2
meas tran t_last_to_done trig v(cmp_clk) val=0.9 fall=4 targ v(done) val=0.9 rise=1

let code = 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let cells = (v(therm0) gt half) + (v(therm1) gt half) + (v(therm2) gt half) + (v(therm3) gt half)
+ + (v(therm4) gt half) + (v(therm5) gt half) + (v(therm6) gt half) + (v(therm7) gt half)
+ + (v(therm8) gt half) + (v(therm9) gt half) + (v(therm10) gt half) + (v(therm11) gt half)
+ + (v(therm12) gt half) + (v(therm13) gt half) + (v(therm14) gt half)
meas tran code_done find code at=395n
meas tran cells_done find cells at=395n
meas tran det_rst_done find v(det_rst) at=395n

* parked by en low
meas tran code_parked find code at=450n
meas tran cells_parked find cells at=450n
meas tran done_parked find v(done) at=450n
meas tran det_rst_parked find v(det_rst) at=450n

* second calibration
meas tran t_done_again trig v(en) val=0.9 rise=2 targ v(done) val=0.9 rise=2
meas tran code_again find code at=845n
meas tran cells_again find cells at=845n

let det_rst_up_ns = t_det_rst_up*1e9
let t_done_ns = t_done*1e9
let strobe_ns = t_strobe*1e9
let settle_ns = t_settle*1e9
let acquire_ns = t_acquire*1e9
let trial_ns = t_trial*1e9
let apply_ns = t_last_to_done*1e9
let t_done_again_ns = t_done_again*1e9
print det_rst_up_ns
print code_done cells_done det_rst_done t_done_ns strobe_ns settle_ns acquire_ns trial_ns apply_ns
print code_parked cells_parked done_parked det_rst_parked
print code_again cells_again t_done_again_ns
.endc

.end
