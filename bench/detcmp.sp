ribcoil detcmp: comparator headroom, decision at 1 mV overdrive and offset

Vdd vdd 0 {vdd}
Vcmp vdd vddcmp 0
.include bench/padwave.spice

* reset, and one early strobe during reset
Vrst rstin 0 PULSE({vdd} 0 {trelease} 100p 100p 1u 2u)
Xrst rstin 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Vclk clkin 0 PWL(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
Xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* overdrive is set by an offset in series with repl, found from the first run
Xdet pad vref rst hold repl vdd 0 det
Vos inn repl 0
Xcmp hold inn clk out vddcmp 0 cmp
Xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_2

* constant-current threshold of one preamp input device, 100 nA x W/L
Ith vdd vth 3.2u
XMth vth vth 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

.control
save v(hold) v(repl) v(inn) v(clk) v(out) v(xcmp.outn) v(xcmp.outp) v(vth) i(vcmp)
let res = vector(15)

* detector difference, the mean of the two carrier periods before the strobe.
* it is measured twice because the preamp loads hold differently when unbalanced
let vhalf = vsupply / 2
tran 10p 82n 0 10p
meas tran tclk0 when v(clk)=$&vhalf rise=2
let res[13] = tclk0 - 2.0202n
let res[14] = tclk0
let tavg = res[13]
meas tran hold0 avg v(hold) from=$&tavg to=$&tclk0
meas tran repl0 avg v(repl) from=$&tavg to=$&tclk0
let osv = hold0 - repl0
alter vos dc = $&osv
tran 10p 82n 0 10p
let tavg = res[13]
let tclk0 = res[14]
meas tran hold0 avg v(hold) from=$&tavg to=$&tclk0
meas tran repl0 avg v(repl) from=$&tavg to=$&tclk0
meas tran vth0 find v(vth) at=70n
let res[0] = hold0 - repl0
let res[1] = hold0
let res[2] = repl0
let res[3] = vth0

* +1 mV, the decision time is taken where the first latch output falls through half supply
let osv = res[0] - 1m
alter vos dc = $&osv
tran 10p 82n 0 10p
meas tran outpos find v(out) at=79.5n
meas tran tclk when v(clk)=$&vhalf rise=2
let latched = v(xcmp.outn) * v(xcmp.outp)
let vlatch = vhalf * vsupply
meas tran tpos when latched=$&vlatch fall=1 from=70n
meas tran icmp avg i(vcmp) from=0 to=80n
let res[4] = outpos / vsupply
let res[12] = tclk
let res[5] = tpos - tclk
let res[6] = icmp

* -1 mV
let osv = res[0] + 1m
alter vos dc = $&osv
tran 10p 82n 0 10p
meas tran outneg find v(out) at=79.5n
let latched = v(xcmp.outn) * v(xcmp.outp)
let vlatch = vhalf * vsupply
meas tran tneg when latched=$&vlatch fall=1 from=70n
let res[7] = outneg / vsupply
let res[8] = tneg - res[12]

* trip point of the comparator by bisection over +-16 mV of overdrive
let res[10] = -16m
let res[11] = 16m
repeat 8
  let osv = res[0] - (res[10] + res[11]) / 2
  alter vos dc = $&osv
  tran 10p 82n 0 10p
  meas tran outbis find v(out) at=79.5n
  if outbis > vsupply/2
    let res[11] = (res[10] + res[11]) / 2
  else
    let res[10] = (res[10] + res[11]) / 2
  end
end
let res[9] = (res[10] + res[11]) / 2

setplot const
let hold_v = res[1]
let repl_v = res[2]
let vth_v = res[3]
let low_input = res[1]
if res[2] < res[1]
  let low_input = res[2]
end
let headroom_mv = (low_input - res[3] - 0.2) * 1000
let decision_pos = floor(res[4] + 0.5)
let decision_neg = floor(res[7] + 0.5)
let t_decide_ns = res[5] * 1e9
if res[8] > res[5]
  let t_decide_ns = res[8] * 1e9
end
let pcmp_uw = res[6] * vsupply * 1e6
let cmp_offset_mv = res[9] * 1000
print hold_v repl_v vth_v headroom_mv decision_pos decision_neg t_decide_ns pcmp_uw cmp_offset_mv
.endc
.end
