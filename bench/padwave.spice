* pad stimulus for the detector benches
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
Xpad pad vdd 0 rf_pad

* host reference, 0.600 V +-1% at the pin
.param vref=0.6
Vref vrefhost 0 {vref}
Rref vrefhost vref 1k
Cref vref 0 1p
