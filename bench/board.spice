* board: package, off-chip network, coil and host drivers

* one bond wire, 1 mm of 25 um gold
* dc resistance rho*l/area with rho = 2.44e-8 ohm m gives 0.050 ohm. above a few hundred MHz the
* current flows in one skin depth, sqrt(rho/(pi f mu0)) = 2.5 um at 990 MHz and 0.79 um at 10 GHz,
* so R = rho*l/(pi d delta) = 0.124 ohm at 990 MHz and 0.395 ohm at 10 GHz (round-wire skin-effect
* formula). two r||l sections follow that curve: 0.124 ohm at 990 MHz, 0.393 ohm at 10 GHz.
* 1 nH for 1 mm is the usual wire-bond rule of thumb; the sections take 34 pH of it
.subckt bondwire A B
L1 A n1 0.966n
R1 n1 n2 0.05
R2 n2 n3 0.08
L2 n2 n3 25p
R3 n3 B 0.34
L3 n3 B 10p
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
