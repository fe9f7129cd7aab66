ribcoil det_block: drawn detector alone, loaded by the comparator's preamplifier

Vdd vdd 0 {vdd}
* pad stimulus as in bench/padwave.spice
* code step from na to na+nb cells at tstep; the trial's nb is chosen so that the
* pad swing lands on the detector's threshold at every supply; at 1.62 V that asks
* for more than fifteen units, which a block bench may do
.param period={1/990e6} edge=70p cunit=2.9p
.param target=0.745
.param na=2 nb={2*target*15/vdd - na}
.param tstep=10n trelease=50n
.csparam vsupply={vdd}
.csparam target={target}

* array: group a runs from the start, centred on 0 V so that it adds no step at t = 0
Va swa 0 PULSE({-vdd/2} {vdd/2} 0 {edge} {edge} {period/2-edge} {period})
Vripple swa swar SIN(0 {0.03*vdd} 990e6 0 0 40)
Ra swar sa 2
Ca sa pad {na*cunit}

* group b parked at 0 V until the code step, then switching 0 to vdd
Vb swb 0 PULSE(0 {vdd} {tstep} {edge} {edge} {period/2-edge} {period})
Rb swb sb 2
Cb sb pad {nb*cunit}

* parked cells
Cpark pad 0 {max(15-na-nb, 0.5)*cunit}

* the pad cell's clamps, bias and metal written out from cells/rf_pad.spice, since rf_pad
* is another block and this bench holds the drawn det alone
XMN1 pad 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=11.6 as=13.05 pd=50.32 ps=55.8
XMP1 pad vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=11.6 as=13.05 pd=50.32 ps=55.8
XR1 vdd pad 0 sky130_fd_pr__res_high_po w=1 l=7.5
XR2 pad 0 0 sky130_fd_pr__res_high_po w=1 l=7.5
Cpadmetal pad 0 0.2p

* host reference, 0.600 V +-1% at the pin
.param vref=0.6
Vref vrefhost 0 {vref}
Rref vrefhost vref 1k
Cref vref 0 1p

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
