ribcoil pa_cell alone, with its share of the array load

.param period=1.0101n

* supplies, the drivers on their own source for power
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vhost vhost 0 {vdd}

* carrier from the host's 50 ohm through a kit inverter and the cell's share of the
* carrier buffer's bus drivers: one fifteenth of their 28 and 14 um, and the 8.47 fF of clock
* bus that each cell's section of the top level carries
vhostp hostp 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
vhostn hostn 0 pulse({vdd} 0 0 50p 50p {period/2-50p} {period})
rhostp hostp hostpr 50
rhostn hostn hostnr 50
xdrvp hostpr 0 0 vhost vhost drvp sky130_fd_sc_hd__inv_2
xdrvn hostnr 0 0 vhost vhost drvn sky130_fd_sc_hd__inv_2
xbusp1 ckp drvp vhost vhost sky130_fd_pr__pfet_01v8 L=0.15 W=1.87 nf=1 ad=0.54 as=0.54 pd=4.32 ps=4.32
xbusp2 ckp drvp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.93 nf=1 ad=0.27 as=0.27 pd=2.44 ps=2.44
xbusn1 ckn drvn vhost vhost sky130_fd_pr__pfet_01v8 L=0.15 W=1.87 nf=1 ad=0.54 as=0.54 pd=4.32 ps=4.32
xbusn2 ckn drvn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.93 nf=1 ad=0.27 as=0.27 pd=2.44 ps=2.44
cbusp ckp 0 8.47f
cbusn ckn 0 8.47f

* enable from a kit buffer
xen vhost 0 0 vhost vhost en sky130_fd_sc_hd__buf_2

xdut ckp ckn en outp outn vdd vddpa 0 pa_cell

* one fifteenth of the array's load: 300 ohm a side to mid-rail (40 ohm differential
* for fifteen cells), in series with 8.96 nH, which resonates the cell's own unit
* (four squares, 2.885 pF at the kit's nominal area and fringe) at 990 MHz
lp outp lpr 8.96n
rp lpr mid 300
ln outn lnr 8.96n
rn lnr mid 300
vmid mid 0 {vdd/2}

* the share of the pad side at each bottom plate: pad metal 0.2 pF, the summing bus's
* 28 fF a cell and the ESD drains near 0.05 pF, over fifteen cells
cpadp outp 0 45f
cpadn outn 0 45f

* settle 8 periods (the unit against 300 ohm is near 0.9 ns), measure over the next 4
* gear, as in the array bench, because trapezoidal integration rings at the inductive load
.option noinit method=gear
.tran 1p 12.12n 8.08n 2p

.control
run
linearize v(vdd) i(vvdd) v(xdut.ngatep) v(xdut.pgatep) v(xdut.sp) v(xdut.sn) v(lpr) v(lnr)
let vsup = mean(v(vdd))
let vpoff = vsup - 0.4

* fundamental across the load resistors, against the ideal square wave's (4/pi) vdd
let phase = 2 * pi * time / 1.0101e-9
let load_diff = v(lpr) - v(lnr)
let fund_re = 2 * mean(load_diff * cos(phase))
let fund_im = 2 * mean(load_diff * sin(phase))
let load_fund_v = sqrt(fund_re * fund_re + fund_im * fund_im)
let fund_pct = 100 * load_fund_v / (4 / pi * vsup)
let load_mw = load_fund_v * load_fund_v / 1200 * 1e3

* the same at the switch nodes
let switch_diff = v(xdut.sp) - v(xdut.sn)
let fund_re = 2 * mean(switch_diff * cos(phase))
let fund_im = 2 * mean(switch_diff * sin(phase))
let sw_fund_v = sqrt(fund_re * fund_re + fund_im * fund_im)

* dead time at the p half-bridge, 0.4 V from either rail
meas tran noff when v(xdut.ngatep)=0.4 fall=1 > /dev/null
let tstart = noff - 200p
meas tran pon when v(xdut.pgatep)=$&vpoff fall=1 td=$&tstart > /dev/null
meas tran poff when v(xdut.pgatep)=$&vpoff rise=1 > /dev/null
let tstart = poff - 200p
meas tran non when v(xdut.ngatep)=0.4 rise=1 td=$&tstart > /dev/null
let deadtime_rise_ps = (pon - noff) * 1e12
let deadtime_fall_ps = (non - poff) * 1e12

let pdrive_mw = -mean(i(vvdd)) * vsup * 1e3

print fund_pct load_fund_v load_mw sw_fund_v deadtime_rise_ps deadtime_fall_ps pdrive_mw
.endc
.end
