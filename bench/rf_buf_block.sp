ribcoil rf_buf alone, driving the clock buses and the clock pins of fifteen cells

.param period=1.0101n

vvdd vdd 0 {vdd}
vvddbuf vddbuf 0 {vdd}
vhost vhost 0 {vdd}

* host carrier, 990 MHz with 50 ps edges, through kit inverters
vhostp hostp 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
vhostn hostn 0 pulse({vdd} 0 0 50p 50p {period/2-50p} {period})
xhostp hostn inp vhost host_driver
xhostn hostp inn vhost host_driver

xdut inp inn ckp7 ckn7 vddbuf 0 rf_buf

* clock buses as the top level draws them, fed at the row's centre
rckp0 ckp0 ckp1 1.345
rckp1 ckp1 ckp2 1.345
rckp2 ckp2 ckp3 1.345
rckp3 ckp3 ckp4 1.345
rckp4 ckp4 ckp5 1.345
rckp5 ckp5 ckp6 1.345
rckp6 ckp6 ckp7 1.345
rckp7 ckp7 ckp8 1.345
rckp8 ckp8 ckp9 1.345
rckp9 ckp9 ckp10 1.345
rckp10 ckp10 ckp11 1.345
rckp11 ckp11 ckp12 1.345
rckp12 ckp12 ckp13 1.345
rckp13 ckp13 ckp14 1.345
cckp0 ckp0 0 8.47f
cckp1 ckp1 0 8.47f
cckp2 ckp2 0 8.47f
cckp3 ckp3 0 8.47f
cckp4 ckp4 0 8.47f
cckp5 ckp5 0 8.47f
cckp6 ckp6 0 8.47f
cckp7 ckp7 0 8.47f
cckp8 ckp8 0 8.47f
cckp9 ckp9 0 8.47f
cckp10 ckp10 0 8.47f
cckp11 ckp11 0 8.47f
cckp12 ckp12 0 8.47f
cckp13 ckp13 0 8.47f
cckp14 ckp14 0 8.47f
rckn0 ckn0 ckn1 1.345
rckn1 ckn1 ckn2 1.345
rckn2 ckn2 ckn3 1.345
rckn3 ckn3 ckn4 1.345
rckn4 ckn4 ckn5 1.345
rckn5 ckn5 ckn6 1.345
rckn6 ckn6 ckn7 1.345
rckn7 ckn7 ckn8 1.345
rckn8 ckn8 ckn9 1.345
rckn9 ckn9 ckn10 1.345
rckn10 ckn10 ckn11 1.345
rckn11 ckn11 ckn12 1.345
rckn12 ckn12 ckn13 1.345
rckn13 ckn13 ckn14 1.345
cckn0 ckn0 0 8.47f
cckn1 ckn1 0 8.47f
cckn2 ckn2 0 8.47f
cckn3 ckn3 0 8.47f
cckn4 ckn4 0 8.47f
cckn5 ckn5 0 8.47f
cckn6 ckn6 0 8.47f
cckn7 ckn7 0 8.47f
cckn8 ckn8 0 8.47f
cckn9 ckn9 0 8.47f
cckn10 ckn10 0 8.47f
cckn11 ckn11 0 8.47f
cckn12 ckn12 0 8.47f
cckn13 ckn13 0 8.47f
cckn14 ckn14 0 8.47f

* one enabled cell's clock input: the enable gate, the clock inverter behind it and the
* gates that this inverter drives, as a kit capacitor
.subckt clock_pin CK VDD VSS
xmp1 nd CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmp2 nd VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 nd CK stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2 stack VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmp3 ckb nd VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 ckb nd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcload ckb VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends clock_pin

xpinp0 ckp0 vdd 0 clock_pin
xpinn0 ckn0 vdd 0 clock_pin
xpinp1 ckp1 vdd 0 clock_pin
xpinn1 ckn1 vdd 0 clock_pin
xpinp2 ckp2 vdd 0 clock_pin
xpinn2 ckn2 vdd 0 clock_pin
xpinp3 ckp3 vdd 0 clock_pin
xpinn3 ckn3 vdd 0 clock_pin
xpinp4 ckp4 vdd 0 clock_pin
xpinn4 ckn4 vdd 0 clock_pin
xpinp5 ckp5 vdd 0 clock_pin
xpinn5 ckn5 vdd 0 clock_pin
xpinp6 ckp6 vdd 0 clock_pin
xpinn6 ckn6 vdd 0 clock_pin
xpinp7 ckp7 vdd 0 clock_pin
xpinn7 ckn7 vdd 0 clock_pin
xpinp8 ckp8 vdd 0 clock_pin
xpinn8 ckn8 vdd 0 clock_pin
xpinp9 ckp9 vdd 0 clock_pin
xpinn9 ckn9 vdd 0 clock_pin
xpinp10 ckp10 vdd 0 clock_pin
xpinn10 ckn10 vdd 0 clock_pin
xpinp11 ckp11 vdd 0 clock_pin
xpinn11 ckn11 vdd 0 clock_pin
xpinp12 ckp12 vdd 0 clock_pin
xpinn12 ckn12 vdd 0 clock_pin
xpinp13 ckp13 vdd 0 clock_pin
xpinn13 ckn13 vdd 0 clock_pin
xpinp14 ckp14 vdd 0 clock_pin
xpinn14 ckn14 vdd 0 clock_pin

.subckt host_driver IN OUT HOSTVDD
x1 IN 0 0 HOSTVDD HOSTVDD OUT sky130_fd_sc_hd__inv_4
.ends host_driver

* settle 8 periods, measure over the next 4
* gear with a 1 ps step, as the cell bench runs rf_buf's bus-driver nodes
.option noinit method=gear
.tran 1p 12.12n 8.08n 1p

.control
run
linearize v(vdd) i(vvddbuf) v(ckp0) v(ckn0) v(ckp7) v(ckn7) v(ckp14) v(ckn14)
let vsup = mean(v(vdd))
let vhalf = vsup / 2

* skew between the phases at the end of the bus, both edges, worst magnitude
meas tran ckprise when v(ckp0)=$&vhalf rise=1 > /dev/null
let tstart = ckprise - 200p
meas tran cknfall when v(ckn0)=$&vhalf fall=1 td=$&tstart > /dev/null
meas tran ckpfall when v(ckp0)=$&vhalf fall=1 td=$&ckprise > /dev/null
let tstart = ckpfall - 200p
meas tran cknrise when v(ckn0)=$&vhalf rise=1 td=$&tstart > /dev/null
let skewrise = abs(cknfall - ckprise) * 1e12
let skewfall = abs(cknrise - ckpfall) * 1e12
let skew_ps = skewrise
if skewfall > skewrise
  let skew_ps = skewfall
end

* duty cycle at the end of the bus
meas tran ckpnext when v(ckp0)=$&vhalf rise=2 > /dev/null
let duty_err_pct = abs(100 * (ckpfall - ckprise) / (ckpnext - ckprise) - 50)

* delay along the bus from the centre to either end
meas tran centrerise when v(ckp7)=$&vhalf rise=1 > /dev/null
let tstart = centrerise - 200p
meas tran endrise when v(ckp0)=$&vhalf rise=1 td=$&tstart > /dev/null
meas tran farrise when v(ckp14)=$&vhalf rise=1 td=$&tstart > /dev/null
let bus_delay_ps = (endrise - centrerise) * 1e12
if farrise - centrerise > endrise - centrerise
  let bus_delay_ps = (farrise - centrerise) * 1e12
end

let pbuf_mw = -mean(i(vvddbuf)) * vsup * 1e3

print skew_ps duty_err_pct bus_delay_ps pbuf_mw
.endc
.end
