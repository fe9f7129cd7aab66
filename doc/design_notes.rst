Design notes
============

Each entry is a failure met while designing, with its cause and the fix taken. Figures name the bench and corner that printed them, and all come from schematics with estimated wire loads.

Network
-------

Pad loading moved the load off centre
   The first network values were set by hand for 1.2 pF of pad-side load a side. With the rf_pad cell, the bottom-plate estimate of pa_cell (60 fF a cell) and the array routing, ``network`` printed 40.2 - j2.3 ohm at ff_cold, 5.8% against the 5% row. The shunt capacitor and the series inductor were retuned (17.08 pF and 1.693 nH) to centre the reactance between the MIM corners, which gave 1.6 to 3.5% over the four corners.

Pad bias and bond-wire loss cost network efficiency
   The 1.4 kohm pad bias dissipates about 0.4 mW a pad at full swing, and the bond-wire loss resistor below adds as much again. ``network`` prints 89.6% network efficiency at tt against 91.4% in the hand calculation, which takes about 0.09 dB from the coil row's margin.

Transient start-up
------------------

Junction diode models stalled the transient
   With the kit's pw2nd and pd2nw junction diodes as pad ESD, pa_full stopped with "timestep too small" at the first carrier edge, at the pad or at a supply bond wire. The diodes' own series resistance is near zero, and the ESD variants with their 1.1 ohm ran further but later diverged to about -1e5 V at 26 ns. The ESD clamps are now a grounded-gate NMOS and a PMOS with its gate on VDDPA, whose drain junctions are BSIM4 junctions and converge.

Chip-to-board resonance near 10 GHz
   With lossless bond wires, the chip's rails rang together against the board near 10 GHz, VSS by +-0.25 V and VDDPA by +-0.3 V at tt, excited by every switch edge. Each bond wire now has 200 ohm across its inductance for skin and radiation loss, which damps the mode. The rails then stay within about 40 mV of their DC levels.

Full-code start from the running average
   pa_full holds every switch node and both pads at VDD/2 at the operating point, so no unit carries DC when the carrier starts. Holding the pads at the switch nodes' levels instead (0 V and VDD) drove the N pad over VDDPA at the first edge.
