ribcoil offset: detector and comparator offset from mismatch, referred to HOLD - REPL

Vdd vdd 0 {vdd}
.include bench/padwave.spice

* pad swing near the threshold at ss_cold
.param swing_scale=0.863
.csparam swing_scale={swing_scale}

* trip_mv as this bench printed it at ss_cold with no samples, on the drawn det and the
* cmp schematic. record it again after any change to det, cmp or the stimulus; the
* det_cmp_offset_nominal row fails when it is stale
.param trip_nominal_mv=5.7421875
.csparam trip_nominal_mv={trip_nominal_mv}

* reset, and one early strobe during reset as in the loop
Vrst rstin 0 PULSE({vdd} 0 {trelease} 100p 100p 1u 2u)
Xrst rstin 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Vclk clkin 0 PWL(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
Xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

Xdet pad vref rst hold repl vdd 0 det
Vos inn repl 0
Xcmp hold inn clk out vdd 0 cmp
Xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_2

.control
save v(hold) v(repl) v(out)
let res = vector(4)
let vbamp = vsupply * swing_scale
alter @vb[pulse] = [ 0 $&vbamp 10n 70p 70p 435.05p 1.0101n ]

* a 20 ps largest step moves the trip by -0.16 mV (two steps of the bisection) from a 10 ps
* one, both in the nominal run and in mismatch sample 1, whose offset stays -1.48 mV; it
* takes half the time
* the chain decides high when hold - repl - vos is above the comparator's own offset, so
* the vos at which out flips (bisection over +-20 mV to 0.08 mV) is the detector's
* difference less the comparator's offset. less the nominal trip it is the offset that
* mismatch adds, referred to hold - repl, and it means that only at ss_cold
let res[0] = -20m
let res[1] = 20m
repeat 9
  let osv = (res[0] + res[1]) / 2
  alter vos dc = $&osv
  tran 10p 74n 0 20p
  meas tran outbis find v(out) at=73.5n > /dev/null
  let dhr = v(hold) - v(repl)
  meas tran diff avg dhr from=68n to=70n > /dev/null
  let res[3] = diff
  if outbis > vsupply/2
    let res[0] = (res[0] + res[1]) / 2
  else
    let res[1] = (res[0] + res[1]) / 2
  end
end
let res[2] = (res[0] + res[1]) / 2

setplot const
let trip_mv = res[2] * 1000
let hold_repl_mv = res[3] * 1000
let offset_mv = trip_mv - trip_nominal_mv
print trip_mv hold_repl_mv offset_mv
.endc
.end
