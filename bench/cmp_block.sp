ribcoil cmp_block: comparator offset without mismatch, after a high and after a low decision

Vdd vdd 0 {vdd}
.csparam vsupply={vdd}

* input common mode near the detector's HOLD and REPL
.param vcm=0.93
.param vfirst=0 vdiff=0
Vcm cm 0 {vcm}

* the difference is set at the early strobe by vfirst, and from 40 ns by vdiff
Bp inp_src 0 V = v(cm) + 0.5 * (time < 40n ? vfirst : vdiff)
Bn inn_src 0 V = v(cm) - 0.5 * (time < 40n ? vfirst : vdiff)

* source impedances of the detector's outputs: the hold filter's three sections, and the
* replica follower with its decoupling
Rh1 inp_src hmid 12k
Ch1 hmid 0 60f
Rh2 hmid hlow 12k
Ch2 hlow 0 60f
Rh3 hlow inp 7.3k
Rr inn_src inn 3k
Cr inn 0 100f

Vclk clkin 0 PWL(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
Xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

Xcmp inp inn clk out vdd 0 cmp
Xload out 0 0 vdd vdd outb sky130_fd_sc_hd__buf_1

.control
save v(inp) v(inn) v(clk) v(out)
let res = vector(6)

* bisection over +-16 mV to 0.03 mV, once with the early strobe deciding high and once low
let pass = 0
while pass < 2
  let res[0] = -16m
  let res[1] = 16m
  let firstv = 20m
  if pass > 0
    let firstv = -20m
  end
  alterparam vfirst = $&firstv
  repeat 10
    let mid = (res[0] + res[1]) / 2
    alterparam vdiff = $&mid
    reset
    tran 10p 82n 0 10p
    meas tran outbis find v(out) at=79.5n > /dev/null
    if outbis > vsupply/2
      let res[1] = (res[0] + res[1]) / 2
    else
      let res[0] = (res[0] + res[1]) / 2
    end
  end
  let res[2 + pass] = (res[0] + res[1]) / 2
  let pass = pass + 1
end

setplot const
let offset_high_mv = res[2] * 1000
let offset_low_mv = res[3] * 1000
let offset_mv = offset_high_mv
if abs(offset_low_mv) > abs(offset_high_mv)
  let offset_mv = offset_low_mv
end
let hysteresis_mv = offset_low_mv - offset_high_mv
print offset_high_mv offset_low_mv offset_mv hysteresis_mv
.endc
.end
