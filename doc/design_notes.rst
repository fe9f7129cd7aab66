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

Unit cell and carrier buffer
----------------------------

Unbalanced dead time
   The first skewed final stages gave 74.5 ps of dead time at the rising edge and 19.7 ps at the falling edge at tt on the ``cell`` bench, because the pfet gate fell too slowly and the nfet gate rose too fast. The pfet gate's pull-down and pre-driver pull-up were strengthened and the nfet gate's pull-up weakened.

Clock skew in rf_buf
   The bus drivers fell faster than they rose and left 10 ps between CKP and CKN. A wider pull-up brought it to 1.2 ps at tt. Later, wider input inverters loaded the host's inv_4, whose slow rising edge carried 26 ps of skew into the bus, so the input stage was kept small and a middle stage was added.

Switch gate short of the rail
   The first full-code run gave 14.1 dBm at tt. The nfet gate driver's 2 um pull-up could not charge the switch gate within a half period, so the gate peaked at 1.31 V. The ``cell`` bench now prints the gate swing, and a project row holds it.

Slow final edges and duty-cycle error
   With the gate swing mended, pa_full gave 16.2 dBm at tt with a differential switch-node fundamental of 1.94 V against the ideal 2.29 V. The break-before-make delay came from weak final stages, so each gate edge took 100 to 130 ps, and the enable gate's output rose in 200 ps but fell in 100 ps, which kept the switch node high for 64% of the period. The delay now comes from a small separate stage, the final stages drive the switch gates at a fan-out near 3.5, and a clock inverter with a weak pull-up matches the two edges. That gave 16.92 dBm.

Weak delay devices are sensitive
   A change of 0.2 um in a weak delay device moved the dead time by about 70 ps at tt. One version with 8 and 13 ps at tt had -4.4 ps at ff_cold, so the delay devices were sized to keep positive dead time at ff_cold, which costs about 0.04 dB at tt.

Internal node merged with a port
   An internal node named ``ckp`` merged with the port ``CKP``, because SPICE names are not case sensitive, and every measure of the ``cell`` bench came back empty. Internal nodes were renamed.

Coil row short by 0.08 dB
   At 16.92 dBm the remaining loss lay in the on-state drop of the switches and in the network's 89.6% efficiency. Doubling the on-chip decoupling gained only 0.01 dB and was not kept. The switches were widened from 2.0 to 2.3 times W_opt (nfet 63 um, pfet 144 um a half-bridge), the network's real part was lowered from 39.6 to 38.9 ohm, and the bond-wire loss resistor was raised from 200 to 300 ohm. pa_full then gave 17.08 dBm at tt.

Transient stall in the cell bench
   After the switches were widened, the ``cell`` bench at tt stopped advancing near 3.5 ns and ran into its 30-minute time-out, while the other corners finished in under a minute. Trapezoidal integration was ringing at the inductive per-cell load. The bench now integrates with gear, which runs every corner in about a minute. The whole-circuit benches keep trapezoidal integration, because gear's numerical damping would take power out of the high-Q tank.

Detector and comparator
-----------------------

VREF filter held the code step
   A series 11 kohm and 3.7 pF (40 ns) on VREF soaked up the pad-step charge coming through the coupling resistor and still held it at release, a 12.5 mV residual on the ``det`` bench. The pin is now decoupled directly, which settles in about 5 ns, and the residual fell to 3.4 mV.

No headroom at ss_cold with standard pfets
   A pfet_01v8 follower needs 1.1 to 1.2 V of source-gate voltage at 10 uA at ss_cold, which left the pull-up no room. The followers and their mirror are pfet_01v8_lvt, and HOLD sits at 0.87 to 0.99 V.

HOLD not settled at the strobe
   With 0.7 pF on HOLD, 7 uA of pull-up and a small follower in moderate inversion, HOLD still moved 4 mV/ns at the strobe. The follower was widened, the hold capacitance reduced and the pull-up raised to 13 uA.

SR latch hysteresis
   The NAND SR latch sat directly on the StrongARM's outputs and loaded them unequally by its stored state, so each decision leaned towards the previous one. The early strobe during reset always stored high, which gave a -3.5 mV offset with no mismatch and a wrong decision at -1 mV. Inverter buffers and a NOR latch took the intrinsic offset under 0.05 mV.

Kickback on HOLD and REPL
   The latch kicked about 57 mV of common mode into HOLD and REPL, whose source impedances differ. A continuous-time preamplifier (gain about 7) now sits in front of the StrongARM, so HOLD moves less than 0.1 mV at the strobe, and it divides the latch's offset by its gain.

Filter lag and carrier ripple
   A large preamplifier output capacitance gave -3.8 mV of lag offset, and none left about 1 mV of ripple error that depended on the strobe's phase. With a single RC on HOLD, ss_hot still failed at -1.8 mV because the slow corner lags more. A two-section RC on HOLD and about 25 fF at the preamplifier outputs balance the two at every corner.

Threshold retuned in the loop
   With the first tap (235/420) the whole-circuit ``cal`` run at tt ended at code 9 and 11.8 dBm, because the pad wave in the circuit carries the coil current's ripple on top of the switched levels and reads about 15% larger than the block bench's square wave. The tap was set to 296/420, which put the calibrated code at 12 and 14.36 dBm. After the driver change raised the coil power for each code, the same tap gave 15.15 dBm at tt and code 15 (15.75 and 15.79 dBm) at ss_cold and ss_hot, above the 15.5 dBm limit. The pad swing at the trip point was about 0.9 V at every corner, and the coil power at that swing lay between 15.2 and 15.8 dBm, so the threshold was lowered by about 1.3 dB to 265/420. ``cal`` then gave 14.39 dBm at tt (code 11), 14.61 at ss_cold (13), 14.59 at ss_hot (13) and 13.68 at ff_cold (9). The det bench's stimulus was moved onto each new threshold.

Tools
-----

Verilator read a comment as a pragma
   A comment in the wrapper beginning with the tool's own name was parsed as a pragma and failed with BADVLTPRAGMA. The comment was reworded.

vlnggen names the library after a .v source
   With only .sv sources it writes a hidden ``.so``. The ``cosim`` target renames it. ngspice exits 0 even when Verilator fails, so the target clears its folder first and the rename is what stops a failed build.

ngspice control scoping
   Vectors made with ``let`` after a ``tran`` are lost at the next ``tran``, so the det benches keep their results in vectors created before the first run. A ``meas`` inside ``.control`` always prints its result, so intermediate measures are sent to ``/dev/null`` where a bench prints figures.

Unknown check in Icarus
   ``$isunknown`` on a concatenation returned 1 for fully known values in Icarus 13 and gave 2303 false unknowns in the reset bench. The bench tests ``^{...} === 1'bx`` instead, and waits 1 ps after each clock edge so that values between delta cycles are not counted.
