ribcoil network: load seen from the switch nodes at 990 MHz
.include bench/board.spice

* one unit as pa_cell draws it, four 18.8 um squares in parallel
.subckt unit TOP BOTTOM
XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
XC2 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
XC3 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
XC4 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
.ends unit

* arrays, fifteen units a side, bottom plates towards the pads
XUp1 swp outp unit
XUp2 swp outp unit
XUp3 swp outp unit
XUp4 swp outp unit
XUp5 swp outp unit
XUp6 swp outp unit
XUp7 swp outp unit
XUp8 swp outp unit
XUp9 swp outp unit
XUp10 swp outp unit
XUp11 swp outp unit
XUp12 swp outp unit
XUp13 swp outp unit
XUp14 swp outp unit
XUp15 swp outp unit
XUn1 swn outn unit
XUn2 swn outn unit
XUn3 swn outn unit
XUn4 swn outn unit
XUn5 swn outn unit
XUn6 swn outn unit
XUn7 swn outn unit
XUn8 swn outn unit
XUn9 swn outn unit
XUn10 swn outn unit
XUn11 swn outn unit
XUn12 swn outn unit
XUn13 swn outn unit
XUn14 swn outn unit
XUn15 swn outn unit
* bottom plates (60 fF a cell, as estimated in pa_cell) and array routing
Cbp outp 0 1.1p
Cbn outn 0 1.1p
* detector divider on the p pad
Cdet outp 0 0.15p

* pads, package, network
XPADP outp vddpa 0 rf_pad
XPADN outn vddpa 0 rf_pad
XPKG outp outn boardp boardn rf_package
XNET boardp boardn network
Vpa vddpa 0 {vdd}

* differential test current; the switch nodes get a dc path only
Itest swn swp dc 0 ac 1
Rdcp swp 0 1g
Rdcn swn 0 1g

.ac lin 1 990meg 990meg
.control
run
let z = v(swp) - v(swn)
let zre = real(z)
let zim = imag(z)
let zerr = 100 * mag(z - 40) / 40
let icoil = (v(xnet.coila) - v(boardn)) / 1.8
let eta = 100 * 0.5 * mag(icoil)^2 * 1.8 / (0.5 * zre)

* loss split, shares of the power into the switch nodes
let pin = 0.5 * zre
let pcoil = 0.5 * mag(icoil)^2 * 1.8
let iwirep = l.xpkg.x1.l1#branch + l.xpkg.x2.l1#branch
let iwiren = l.xpkg.x3.l1#branch + l.xpkg.x4.l1#branch
let pwire = 0.5 * real((v(outp) - v(boardp)) * conj(iwirep) + (v(outn) - v(boardn)) * conj(iwiren))
let iseries = l.xnet.l1#branch
let ishunt = mag(v(boardp) - v(xnet.shunt)) * 2 * pi * 990e6 * 17.26p
let pboard = 0.5 * (mag(iseries)^2 * (87m + 60m) + mag(ishunt)^2 * 18.6m)
let wire_loss_pct = 100 * pwire / pin
let board_loss_pct = 100 * pboard / pin
let chip_loss_pct = 100 * (pin - pcoil - pwire - pboard) / pin
echo zre_ohm = $&zre
echo zim_ohm = $&zim
echo zerr_pct = $&zerr
echo net_eff_pct = $&eta
echo wire_loss_pct = $&wire_loss_pct
echo board_loss_pct = $&board_loss_pct
echo chip_loss_pct = $&chip_loss_pct
.endc
.end
