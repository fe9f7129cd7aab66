* board: package, off-chip network, coil and host drivers

* one bond wire, 1 mm
* the parallel resistor stands for skin and radiation loss, which damps the
* chip-to-board resonance near 10 GHz that lossless wires leave ringing
.subckt bondwire A B
L1 A mid 1n
R2 A mid 300
R1 mid B 0.1
.ends bondwire

* rf pad pair, two bond wires each, board pad capacitance
.subckt rf_package PADP PADN BOARDP BOARDN
X1 PADP BOARDP bondwire
X2 PADP BOARDP bondwire
X3 PADN BOARDN bondwire
X4 PADN BOARDN bondwire
C1 BOARDP 0 0.3p
C2 BOARDN 0 0.3p
.ends rf_package

* supplies through their bond wires; vddpa and vss carry the switch current, so two wires each
.subckt supply_package VDDPA VDD VSS SUPPLYPA SUPPLYDRV
X1 SUPPLYPA VDDPA bondwire
X2 SUPPLYPA VDDPA bondwire
X3 SUPPLYDRV VDD bondwire
X4 VSS 0 bondwire
X5 VSS 0 bondwire
.ends supply_package

* off-chip network and coil, differential between BOARDP and BOARDN
* shunt capacitor 17.26 pF, q 500 at 990 MHz (esr 18.6 mohm)
* series inductor 1.681 nH, q 120 (air core), brings the loop to +8.3 ohm
* tank capacitor 2.68 pF, 60 ohm against the coil's 57.85 ohm, q 1000 (esr 60 mohm)
* coil 9.3 nH and 1.8 ohm
.subckt network BOARDP BOARDN
C1 BOARDP shunt 17.26p
R1 shunt BOARDN 18.6m
L1 BOARDP series 1.681n
R2 series TANKA 87m
C2 TANKA tankesr 2.68p
R3 tankesr TANKB 60m
L2 TANKB COILA 9.3n
R4 COILA BOARDN 1.8
.ends network

* host driver: a kit inverter on the host supply, 50 ps edges at its input
.subckt host_driver IN OUT HOSTVDD
X1 IN 0 0 HOSTVDD HOSTVDD OUT sky130_fd_sc_hd__inv_4
.ends host_driver
