ribcoil network: load seen from the switch nodes at 990 MHz
.include bench/board.spice

* arrays, fifteen units a side as in pa_cell, bottom plates towards the pads
XCp1 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp2 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp3 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp4 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp5 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp6 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp7 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp8 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp9 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp10 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp11 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp12 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp13 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp14 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCp15 swp outp sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn1 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn2 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn3 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn4 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn5 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn6 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn7 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn8 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn9 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn10 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn11 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn12 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn13 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn14 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
XCn15 swn outn sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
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
echo zre_ohm = $&zre
echo zim_ohm = $&zim
echo zerr_pct = $&zerr
echo net_eff_pct = $&eta
.endc
.end
