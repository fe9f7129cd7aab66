ribcoil det: pad common-mode step, detector error and threshold

Vdd vdd 0 {vdd}
Vdet vdd vdddet 0
.include bench/padwave.spice

* reset and strobe from kit buffers
Vrst rstin 0 PULSE({vdd} 0 {trelease} 100p 100p 1u 2u)
Xrst rstin 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xclk 0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

Xdet pad vref rst hold repl vdddet 0 det
Xcmp hold repl clk out vdd 0 cmp
Xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_2

.control
save v(pad) v(xdet.div) v(xdet.tap) v(hold) v(repl) v(vref) i(vdet)
let xs = vector(3)
let ds = vector(3)
let scale = vector(3)
let res = vector(8)
compose scale values 0.94 1.0 1.06
let k = 0
while k < 3
  let vbamp = vsupply * scale[k]
  alter @vb[pulse] = [ 0 $&vbamp 10n 70p 70p 435.05p 1.0101n ]
  tran 5p 70n 0 5p
  meas tran padavg avg v(pad) from=65n to=70n
  meas tran padmin min v(pad) from=65n to=70n
  meas tran divmin min v(xdet.div) from=65n to=70n
  meas tran holdend find v(hold) at=70n
  meas tran replend find v(repl) at=70n
  meas tran tapend find v(xdet.tap) at=70n
  let xs[k] = padavg - padmin
  let ds[k] = holdend - replend
  if k = 1
    meas tran divavg avg v(xdet.div) from=45n to=50n
    meas tran vrefavg avg v(vref) from=45n to=50n
    meas tran padrel avg v(pad) from=45n to=50n
    meas tran idet avg i(vdet) from=10n to=70n
    let res[0] = (divavg - vrefavg) * 1000
    let res[1] = (padrel - vsupply/2) * 1000
    let res[2] = (ds[1] - 0.5 * (target - xs[1])) * 1000
    let res[3] = ((replend - tapend) - (holdend - divmin)) * 1000
    let res[4] = idet * vsupply * 1e6
    let res[5] = holdend
    let res[6] = replend
  end
  let k = k + 1
end
setplot const
let step_residual_mv = res[0]
let pad_step_mv = res[1]
let det_error_mv = res[2]
let vgs_residual_mv = res[3]
let pdet_uw = res[4]
let hold_v = res[5]
let repl_v = res[6]
let swing_v = xs[1]
let threshold_v = xs[0] + (xs[2] - xs[0]) * ds[0] / (ds[0] - ds[2])
print step_residual_mv pad_step_mv det_error_mv vgs_residual_mv pdet_uw threshold_v swing_v hold_v repl_v
.endc
.end
