ribcoil pa_cell and rf_buf at 990 MHz, fifteen cells with one parked


.param period=1.0101n

* supplies, cell 1 and rf_buf on their own sources for power
vvdd vdd 0 {vdd}
vvdd1 vdd1 0 {vdd}
vvddbuf vddbuf 0 {vdd}
vvddpa vddpa 0 {vdd}
vhost vhost 0 {vdd}

* host carrier through kit inverters
vhostp hostp 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
vhostn hostn 0 pulse({vdd} 0 0 50p 50p {period/2-50p} {period})
rhostp hostp hostpr 50
rhostn hostn hostnr 50
xhostp hostpr 0 0 vhost vhost inp sky130_fd_sc_hd__inv_4
xhostn hostnr 0 0 vhost vhost inn sky130_fd_sc_hd__inv_4

xbuf inp inn ckp ckn vddbuf 0 rf_buf

* the top level's clock buses, fifteen sections of 8.47 fF each
cbusp ckp 0 127f
cbusn ckn 0 127f

* enable buffers, cell 15 parked
xen1 vhost 0 0 vdd vdd en1 sky130_fd_sc_hd__buf_2
xen2 vhost 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_2
xen3 vhost 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_2
xen4 vhost 0 0 vdd vdd en4 sky130_fd_sc_hd__buf_2
xen5 vhost 0 0 vdd vdd en5 sky130_fd_sc_hd__buf_2
xen6 vhost 0 0 vdd vdd en6 sky130_fd_sc_hd__buf_2
xen7 vhost 0 0 vdd vdd en7 sky130_fd_sc_hd__buf_2
xen8 vhost 0 0 vdd vdd en8 sky130_fd_sc_hd__buf_2
xen9 vhost 0 0 vdd vdd en9 sky130_fd_sc_hd__buf_2
xen10 vhost 0 0 vdd vdd en10 sky130_fd_sc_hd__buf_2
xen11 vhost 0 0 vdd vdd en11 sky130_fd_sc_hd__buf_2
xen12 vhost 0 0 vdd vdd en12 sky130_fd_sc_hd__buf_2
xen13 vhost 0 0 vdd vdd en13 sky130_fd_sc_hd__buf_2
xen14 vhost 0 0 vdd vdd en14 sky130_fd_sc_hd__buf_2
xen15 0 0 0 vdd vdd en15 sky130_fd_sc_hd__buf_2

* array
x1 ckp ckn en1 outp outn vdd1 vddpa 0 pa_cell
x2 ckp ckn en2 outp outn vdd vddpa 0 pa_cell
x3 ckp ckn en3 outp outn vdd vddpa 0 pa_cell
x4 ckp ckn en4 outp outn vdd vddpa 0 pa_cell
x5 ckp ckn en5 outp outn vdd vddpa 0 pa_cell
x6 ckp ckn en6 outp outn vdd vddpa 0 pa_cell
x7 ckp ckn en7 outp outn vdd vddpa 0 pa_cell
x8 ckp ckn en8 outp outn vdd vddpa 0 pa_cell
x9 ckp ckn en9 outp outn vdd vddpa 0 pa_cell
x10 ckp ckn en10 outp outn vdd vddpa 0 pa_cell
x11 ckp ckn en11 outp outn vdd vddpa 0 pa_cell
x12 ckp ckn en12 outp outn vdd vddpa 0 pa_cell
x13 ckp ckn en13 outp outn vdd vddpa 0 pa_cell
x14 ckp ckn en14 outp outn vdd vddpa 0 pa_cell
x15 ckp ckn en15 outp outn vdd vddpa 0 pa_cell

* load, 20 ohm a side to mid-rail
* the series inductor resonates the fifteen units (42.75 pF) at 990 MHz, which the bond wires and
* off-chip network do in the product, so the switches see the 40 ohm differential load alone
lp outp lpr 0.605n
rp lpr mid 20
ln outn lnr 0.605n
rn lnr mid 20
vmid mid 0 {vdd/2}

* settle 8 periods, measure over the next 4
* trapezoidal integration stalls near 3.5 ns at tt with the wide switches, so gear is used here.
* gear with a 2 ps step stalled at the sf, 1.98 V, -20 C crossing (node xbuf.drvn) and runs at 1 ps
.option noinit method=gear
.tran 1p 12.12n 8.08n 1p

.control
run
linearize v(vdd) i(vvdd1) i(vvddbuf) v(ckp) v(ckn) v(x1.ngatep) v(x1.pgatep) v(x15.sp) v(x1.sp) v(x1.sn)
let vsup = mean(v(vdd))
let vpoff = vsup - 0.4
let vhalf = vsup / 2

* dead time at the p half-bridge, 0.4 V from either rail
meas tran noff when v(x1.ngatep)=0.4 fall=1 > /dev/null
let tstart = noff - 200p
meas tran pon when v(x1.pgatep)=$&vpoff fall=1 td=$&tstart > /dev/null
meas tran poff when v(x1.pgatep)=$&vpoff rise=1 > /dev/null
let tstart = poff - 200p
meas tran non when v(x1.ngatep)=0.4 rise=1 td=$&tstart > /dev/null
let deadtime_rise_ps = (pon - noff) * 1e12
let deadtime_fall_ps = (non - poff) * 1e12

* clock skew at both edges, worst magnitude
meas tran ckprise when v(ckp)=$&vhalf rise=1 > /dev/null
let tstart = ckprise - 200p
meas tran cknfall when v(ckn)=$&vhalf fall=1 td=$&tstart > /dev/null
meas tran ckpfall when v(ckp)=$&vhalf fall=1 > /dev/null
let tstart = ckpfall - 200p
meas tran cknrise when v(ckn)=$&vhalf rise=1 td=$&tstart > /dev/null
let skewrise = abs(cknfall - ckprise) * 1e12
let skewfall = abs(cknrise - ckpfall) * 1e12
let skew_ps = skewrise
if skewfall > skewrise
  let skew_ps = skewfall
end

* power over four whole periods
let pdrive_cell_mw = -mean(i(vvdd1)) * vsup * 1e3
let pbuf_mw = -mean(i(vvddbuf)) * vsup * 1e3

* parked switch node, dc level and the spikes coupled from the pad edges
let vpark_v = mean(v(x15.sp))
let vpark_peak_v = vecmax(abs(v(x15.sp)))

* switch gate swing, which must reach the rails within a half period
let ngate_swing_v = vecmax(v(x1.ngatep)) - vecmin(v(x1.ngatep))
let pgate_swing_v = vecmax(v(x1.pgatep)) - vecmin(v(x1.pgatep))

* switch node differential fundamental over the four periods
let phase = 2 * pi * time / 1.0101e-9
let switch_diff = v(x1.sp) - v(x1.sn)
let fund_re = 2 * mean(switch_diff * cos(phase))
let fund_im = 2 * mean(switch_diff * sin(phase))
let sw_fund_v = sqrt(fund_re * fund_re + fund_im * fund_im)

print deadtime_rise_ps deadtime_fall_ps skew_ps pdrive_cell_mw pbuf_mw vpark_v vpark_peak_v ngate_swing_v pgate_swing_v sw_fund_v
.endc
.end
