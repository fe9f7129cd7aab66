* ribcoil top level
.subckt ribcoil CKP CKN OUTP OUTN VREF VDDPA VDD VSS
+ LOGIC_THERM0 LOGIC_THERM1 LOGIC_THERM2 LOGIC_THERM3 LOGIC_THERM4 LOGIC_THERM5 LOGIC_THERM6 LOGIC_THERM7
+ LOGIC_THERM8 LOGIC_THERM9 LOGIC_THERM10 LOGIC_THERM11 LOGIC_THERM12 LOGIC_THERM13 LOGIC_THERM14
+ LOGIC_DETRST LOGIC_CMPCLK LOGIC_CMP LOGIC_DONE LOGIC_CODE0 LOGIC_CODE1 LOGIC_CODE2 LOGIC_CODE3
+ LOGIC_LOW DONE CODE0 CODE1 CODE2 CODE3 LOW

* carrier from the row's centre
XBUF CKP CKN ckp7 ckn7 VDD VSS rf_buf

* clock buses under the row, metal4 3 um wide at 3 um spacing, one section a cell of 85.84 um:
* 28.6 squares at 47 mohm/sq, 2.17 fF of area and 6.30 fF of fringe to substrate
Rckp0 ckp0 ckp1 1.345
Rckp1 ckp1 ckp2 1.345
Rckp2 ckp2 ckp3 1.345
Rckp3 ckp3 ckp4 1.345
Rckp4 ckp4 ckp5 1.345
Rckp5 ckp5 ckp6 1.345
Rckp6 ckp6 ckp7 1.345
Rckp7 ckp7 ckp8 1.345
Rckp8 ckp8 ckp9 1.345
Rckp9 ckp9 ckp10 1.345
Rckp10 ckp10 ckp11 1.345
Rckp11 ckp11 ckp12 1.345
Rckp12 ckp12 ckp13 1.345
Rckp13 ckp13 ckp14 1.345
Cckp0 ckp0 VSS 8.47f
Cckp1 ckp1 VSS 8.47f
Cckp2 ckp2 VSS 8.47f
Cckp3 ckp3 VSS 8.47f
Cckp4 ckp4 VSS 8.47f
Cckp5 ckp5 VSS 8.47f
Cckp6 ckp6 VSS 8.47f
Cckp7 ckp7 VSS 8.47f
Cckp8 ckp8 VSS 8.47f
Cckp9 ckp9 VSS 8.47f
Cckp10 ckp10 VSS 8.47f
Cckp11 ckp11 VSS 8.47f
Cckp12 ckp12 VSS 8.47f
Cckp13 ckp13 VSS 8.47f
Cckp14 ckp14 VSS 8.47f
Rckn0 ckn0 ckn1 1.345
Rckn1 ckn1 ckn2 1.345
Rckn2 ckn2 ckn3 1.345
Rckn3 ckn3 ckn4 1.345
Rckn4 ckn4 ckn5 1.345
Rckn5 ckn5 ckn6 1.345
Rckn6 ckn6 ckn7 1.345
Rckn7 ckn7 ckn8 1.345
Rckn8 ckn8 ckn9 1.345
Rckn9 ckn9 ckn10 1.345
Rckn10 ckn10 ckn11 1.345
Rckn11 ckn11 ckn12 1.345
Rckn12 ckn12 ckn13 1.345
Rckn13 ckn13 ckn14 1.345
Cckn0 ckn0 VSS 8.47f
Cckn1 ckn1 VSS 8.47f
Cckn2 ckn2 VSS 8.47f
Cckn3 ckn3 VSS 8.47f
Cckn4 ckn4 VSS 8.47f
Cckn5 ckn5 VSS 8.47f
Cckn6 ckn6 VSS 8.47f
Cckn7 ckn7 VSS 8.47f
Cckn8 ckn8 VSS 8.47f
Cckn9 ckn9 VSS 8.47f
Cckn10 ckn10 VSS 8.47f
Cckn11 ckn11 VSS 8.47f
Cckn12 ckn12 VSS 8.47f
Cckn13 ckn13 VSS 8.47f
Cckn14 ckn14 VSS 8.47f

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
XCELL0 ckp0 ckn0 en0 sump0 sumn0 VDD vddpa0 vss0 pa_cell
XCELL1 ckp1 ckn1 en1 sump1 sumn1 VDD vddpa1 vss1 pa_cell
XCELL2 ckp2 ckn2 en2 sump2 sumn2 VDD vddpa2 vss2 pa_cell
XCELL3 ckp3 ckn3 en3 sump3 sumn3 VDD vddpa3 vss3 pa_cell
XCELL4 ckp4 ckn4 en4 sump4 sumn4 VDD vddpa4 vss4 pa_cell
XCELL5 ckp5 ckn5 en5 sump5 sumn5 VDD vddpa5 vss5 pa_cell
XCELL6 ckp6 ckn6 en6 sump6 sumn6 VDD vddpa6 vss6 pa_cell
XCELL7 ckp7 ckn7 en7 sump7 sumn7 VDD VDDPA VSS pa_cell
XCELL8 ckp8 ckn8 en8 sump8 sumn8 VDD vddpa8 vss8 pa_cell
XCELL9 ckp9 ckn9 en9 sump9 sumn9 VDD vddpa9 vss9 pa_cell
XCELL10 ckp10 ckn10 en10 sump10 sumn10 VDD vddpa10 vss10 pa_cell
XCELL11 ckp11 ckn11 en11 sump11 sumn11 VDD vddpa11 vss11 pa_cell
XCELL12 ckp12 ckn12 en12 sump12 sumn12 VDD vddpa12 vss12 pa_cell
XCELL13 ckp13 ckn13 en13 sump13 sumn13 VDD vddpa13 vss13 pa_cell
XCELL14 ckp14 ckn14 en14 sump14 sumn14 VDD vddpa14 vss14 pa_cell

* supply buses in a channel under the clock buses, fed at the row's centre where the pins,
* the decap and rf_buf join them, and tied up into each cell on metal5
* VDDPA on metal5 60 um wide: 1.43 squares a cell at 29 mohm/sq, 32.6 fF of area and 6.7 fF
* of fringe to substrate
Rvddpa0 vddpa0 vddpa1 0.0415
Rvddpa1 vddpa1 vddpa2 0.0415
Rvddpa2 vddpa2 vddpa3 0.0415
Rvddpa3 vddpa3 vddpa4 0.0415
Rvddpa4 vddpa4 vddpa5 0.0415
Rvddpa5 vddpa5 vddpa6 0.0415
Rvddpa6 vddpa6 VDDPA 0.0415
Rvddpa7 VDDPA vddpa8 0.0415
Rvddpa8 vddpa8 vddpa9 0.0415
Rvddpa9 vddpa9 vddpa10 0.0415
Rvddpa10 vddpa10 vddpa11 0.0415
Rvddpa11 vddpa11 vddpa12 0.0415
Rvddpa12 vddpa12 vddpa13 0.0415
Rvddpa13 vddpa13 vddpa14 0.0415
Cvddpa0 vddpa0 VSS 39.2f
Cvddpa1 vddpa1 VSS 39.2f
Cvddpa2 vddpa2 VSS 39.2f
Cvddpa3 vddpa3 VSS 39.2f
Cvddpa4 vddpa4 VSS 39.2f
Cvddpa5 vddpa5 VSS 39.2f
Cvddpa6 vddpa6 VSS 39.2f
Cvddpa7 VDDPA VSS 39.2f
Cvddpa8 vddpa8 VSS 39.2f
Cvddpa9 vddpa9 VSS 39.2f
Cvddpa10 vddpa10 VSS 39.2f
Cvddpa11 vddpa11 VSS 39.2f
Cvddpa12 vddpa12 VSS 39.2f
Cvddpa13 vddpa13 VSS 39.2f
Cvddpa14 vddpa14 VSS 39.2f
* VSS on metal4 100 um wide: 0.86 squares a cell at 47 mohm/sq; its capacitance is to the
* substrate, which is VSS itself
Rvss0 vss0 vss1 0.0403
Rvss1 vss1 vss2 0.0403
Rvss2 vss2 vss3 0.0403
Rvss3 vss3 vss4 0.0403
Rvss4 vss4 vss5 0.0403
Rvss5 vss5 vss6 0.0403
Rvss6 vss6 VSS 0.0403
Rvss7 VSS vss8 0.0403
Rvss8 vss8 vss9 0.0403
Rvss9 vss9 vss10 0.0403
Rvss10 vss10 vss11 0.0403
Rvss11 vss11 vss12 0.0403
Rvss12 vss12 vss13 0.0403
Rvss13 vss13 vss14 0.0403

* summing buses above the row, metal4 and metal5 stacked 30 um wide, one section a cell of
* 85.84 um: 2.86 squares at 47 and 29 mohm/sq in parallel, 21.7 fF of area and 6.3 fF of
* fringe to substrate. The pads stand at the row's centre, OUTN's strap straight up on metal4 and
* metal5 (0.42 squares, 60 um wide) and OUTP's under the n bus on metal3 (0.42 squares)
Rsump0 sump0 sump1 0.0513
Rsump1 sump1 sump2 0.0513
Rsump2 sump2 sump3 0.0513
Rsump3 sump3 sump4 0.0513
Rsump4 sump4 sump5 0.0513
Rsump5 sump5 sump6 0.0513
Rsump6 sump6 sump7 0.0513
Rsump7 sump7 sump8 0.0513
Rsump8 sump8 sump9 0.0513
Rsump9 sump9 sump10 0.0513
Rsump10 sump10 sump11 0.0513
Rsump11 sump11 sump12 0.0513
Rsump12 sump12 sump13 0.0513
Rsump13 sump13 sump14 0.0513
Csump0 sump0 VSS 28f
Csump1 sump1 VSS 28f
Csump2 sump2 VSS 28f
Csump3 sump3 VSS 28f
Csump4 sump4 VSS 28f
Csump5 sump5 VSS 28f
Csump6 sump6 VSS 28f
Csump7 sump7 VSS 28f
Csump8 sump8 VSS 28f
Csump9 sump9 VSS 28f
Csump10 sump10 VSS 28f
Csump11 sump11 VSS 28f
Csump12 sump12 VSS 28f
Csump13 sump13 VSS 28f
Csump14 sump14 VSS 28f
Rsumn0 sumn0 sumn1 0.0513
Rsumn1 sumn1 sumn2 0.0513
Rsumn2 sumn2 sumn3 0.0513
Rsumn3 sumn3 sumn4 0.0513
Rsumn4 sumn4 sumn5 0.0513
Rsumn5 sumn5 sumn6 0.0513
Rsumn6 sumn6 sumn7 0.0513
Rsumn7 sumn7 sumn8 0.0513
Rsumn8 sumn8 sumn9 0.0513
Rsumn9 sumn9 sumn10 0.0513
Rsumn10 sumn10 sumn11 0.0513
Rsumn11 sumn11 sumn12 0.0513
Rsumn12 sumn12 sumn13 0.0513
Rsumn13 sumn13 sumn14 0.0513
Csumn0 sumn0 VSS 28f
Csumn1 sumn1 VSS 28f
Csumn2 sumn2 VSS 28f
Csumn3 sumn3 VSS 28f
Csumn4 sumn4 VSS 28f
Csumn5 sumn5 VSS 28f
Csumn6 sumn6 VSS 28f
Csumn7 sumn7 VSS 28f
Csumn8 sumn8 VSS 28f
Csumn9 sumn9 VSS 28f
Csumn10 sumn10 VSS 28f
Csumn11 sumn11 VSS 28f
Csumn12 sumn12 VSS 28f
Csumn13 sumn13 VSS 28f
Csumn14 sumn14 VSS 28f
Rstrapp sump7 OUTP 0.0196
Rstrapn sumn7 OUTN 0.0075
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
XLOW LOGIC_LOW VSS VSS VDD VDD LOW sky130_fd_sc_hd__buf_2

XDECAP VDD VDDPA VSS decap
.ends ribcoil
