* calibration logic through d_cosim, and the top level it drives; the deck supplies the host's
* clk, en, man, code_in0..3 and trim0..2 pins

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
