* ribcoil top level
.subckt ribcoil CKP CKN OUTP OUTN VREF VDDPA VDD VSS
+ LOGIC_THERM0 LOGIC_THERM1 LOGIC_THERM2 LOGIC_THERM3 LOGIC_THERM4 LOGIC_THERM5 LOGIC_THERM6 LOGIC_THERM7
+ LOGIC_THERM8 LOGIC_THERM9 LOGIC_THERM10 LOGIC_THERM11 LOGIC_THERM12 LOGIC_THERM13 LOGIC_THERM14
+ LOGIC_DETRST LOGIC_CMPCLK LOGIC_CMP LOGIC_DONE LOGIC_CODE0 LOGIC_CODE1 LOGIC_CODE2 LOGIC_CODE3
+ DONE CODE0 CODE1 CODE2 CODE3

* carrier
XBUF CKP CKN ckp_bus ckn_bus VDD VSS rf_buf

* cell enables, one buffer of the logic's output stage each
XEN0 LOGIC_THERM0 VSS VSS VDD VDD en0 sky130_fd_sc_hd__buf_2
XEN1 LOGIC_THERM1 VSS VSS VDD VDD en1 sky130_fd_sc_hd__buf_2
XEN2 LOGIC_THERM2 VSS VSS VDD VDD en2 sky130_fd_sc_hd__buf_2
XEN3 LOGIC_THERM3 VSS VSS VDD VDD en3 sky130_fd_sc_hd__buf_2
XEN4 LOGIC_THERM4 VSS VSS VDD VDD en4 sky130_fd_sc_hd__buf_2
XEN5 LOGIC_THERM5 VSS VSS VDD VDD en5 sky130_fd_sc_hd__buf_2
XEN6 LOGIC_THERM6 VSS VSS VDD VDD en6 sky130_fd_sc_hd__buf_2
XEN7 LOGIC_THERM7 VSS VSS VDD VDD en7 sky130_fd_sc_hd__buf_2
XEN8 LOGIC_THERM8 VSS VSS VDD VDD en8 sky130_fd_sc_hd__buf_2
XEN9 LOGIC_THERM9 VSS VSS VDD VDD en9 sky130_fd_sc_hd__buf_2
XEN10 LOGIC_THERM10 VSS VSS VDD VDD en10 sky130_fd_sc_hd__buf_2
XEN11 LOGIC_THERM11 VSS VSS VDD VDD en11 sky130_fd_sc_hd__buf_2
XEN12 LOGIC_THERM12 VSS VSS VDD VDD en12 sky130_fd_sc_hd__buf_2
XEN13 LOGIC_THERM13 VSS VSS VDD VDD en13 sky130_fd_sc_hd__buf_2
XEN14 LOGIC_THERM14 VSS VSS VDD VDD en14 sky130_fd_sc_hd__buf_2

* array, written out so that every cell keeps its own devices
XCELL0 ckp_bus ckn_bus en0 sump sumn VDD VDDPA VSS pa_cell
XCELL1 ckp_bus ckn_bus en1 sump sumn VDD VDDPA VSS pa_cell
XCELL2 ckp_bus ckn_bus en2 sump sumn VDD VDDPA VSS pa_cell
XCELL3 ckp_bus ckn_bus en3 sump sumn VDD VDDPA VSS pa_cell
XCELL4 ckp_bus ckn_bus en4 sump sumn VDD VDDPA VSS pa_cell
XCELL5 ckp_bus ckn_bus en5 sump sumn VDD VDDPA VSS pa_cell
XCELL6 ckp_bus ckn_bus en6 sump sumn VDD VDDPA VSS pa_cell
XCELL7 ckp_bus ckn_bus en7 sump sumn VDD VDDPA VSS pa_cell
XCELL8 ckp_bus ckn_bus en8 sump sumn VDD VDDPA VSS pa_cell
XCELL9 ckp_bus ckn_bus en9 sump sumn VDD VDDPA VSS pa_cell
XCELL10 ckp_bus ckn_bus en10 sump sumn VDD VDDPA VSS pa_cell
XCELL11 ckp_bus ckn_bus en11 sump sumn VDD VDDPA VSS pa_cell
XCELL12 ckp_bus ckn_bus en12 sump sumn VDD VDDPA VSS pa_cell
XCELL13 ckp_bus ckn_bus en13 sump sumn VDD VDDPA VSS pa_cell
XCELL14 ckp_bus ckn_bus en14 sump sumn VDD VDDPA VSS pa_cell

* array routing to the pads, wide metal 4 and 5
Rroutep sump OUTP 0.05
Rrouten sumn OUTN 0.05
Croutep sump VSS 0.2p
Crouten sumn VSS 0.2p
XPADP OUTP VDDPA VSS rf_pad
XPADN OUTN VDDPA VSS rf_pad

* calibration sense
XDETRST LOGIC_DETRST VSS VSS VDD VDD det_rst sky130_fd_sc_hd__buf_2
XCMPCLK LOGIC_CMPCLK VSS VSS VDD VDD cmp_clk sky130_fd_sc_hd__buf_2
* vref pin resistor, a damper: the host's reference capacitor and the supply bond wires
* ring near 20 GHz against the chip, and 15 ohm is near that loop's characteristic impedance
XRVREF VREF vref_in sky130_fd_pr__res_generic_po w=3.2 l=1
XDET OUTP vref_in det_rst hold repl VDD VSS det
XCMP hold repl cmp_clk cmp_out VDD VSS cmp
XCMPOUT cmp_out VSS VSS VDD VDD LOGIC_CMP sky130_fd_sc_hd__buf_1

* status pins
XDONE LOGIC_DONE VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
XCODE0 LOGIC_CODE0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
XCODE1 LOGIC_CODE1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
XCODE2 LOGIC_CODE2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
XCODE3 LOGIC_CODE3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2

XDECAP VDD VDDPA VSS decap
.ends ribcoil
