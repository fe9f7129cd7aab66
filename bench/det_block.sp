ribcoil det_block: drawn detector alone, loaded by the comparator's preamplifier

Vdd vdd 0 {vdd}
.include bench/padwave.spice

* reset from a kit buffer, as in the loop
Vrst rstin 0 PULSE({vdd} 0 {trelease} 100p 100p 1u 2u)
Xrst rstin 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

Xdet pad vref rst hold repl vdd 0 det

* the comparator's preamplifier front end with the sizes of cells/cmp.spice, so that hold
* and repl see the pair's gate and miller load at its own operating point
XRB vdd nb 0 sky130_fd_pr__res_high_po_0p35 l=143
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT ptail nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XMA1 cn hold ptail 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMA2 cp repl ptail 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMC1 an vdd cn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=10.3 ps=15.5
XMC2 ap vdd cp 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=10.3 ps=15.5
XRL1 vdd an 0 sky130_fd_pr__res_high_po_0p69 l=42
XRL2 vdd ap 0 sky130_fd_pr__res_high_po_0p69 l=42
XCA1 an 0 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
XCA2 ap 0 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75

.control
save v(pad) v(xdet.div) v(hold) v(repl) v(vref)
let xs = vector(3)
let ds = vector(3)
let scale = vector(3)
let res = vector(2)
compose scale values 0.94 1.0 1.06
let k = 0
while k < 3
  let vbamp = vsupply * scale[k]
  alter @vb[pulse] = [ 0 $&vbamp 10n 70p 70p 435.05p 1.0101n ]
  tran 5p 70n 0 5p
  meas tran padavg avg v(pad) from=65n to=70n
  meas tran padmin min v(pad) from=65n to=70n
  meas tran holdend find v(hold) at=70n
  meas tran replend find v(repl) at=70n
  let xs[k] = padavg - padmin
  let ds[k] = holdend - replend
  if k = 1
    meas tran divavg avg v(xdet.div) from=45n to=50n
    meas tran vrefavg avg v(vref) from=45n to=50n
    let res[0] = (divavg - vrefavg) * 1000
    let res[1] = (ds[1] - 0.5 * (target - xs[1])) * 1000
  end
  let k = k + 1
end
setplot const
let step_residual_mv = res[0]
let det_error_mv = res[1]
let swing_v = xs[1]
let threshold_v = xs[0] + (xs[2] - xs[0]) * ds[0] / (ds[0] - ds[2])
print step_residual_mv det_error_mv swing_v threshold_v
.endc
.end
