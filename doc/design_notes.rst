Design notes
============

Each entry is a failure met while designing, with its cause and the fix taken, followed by the records that the corners, crossings and mismatch asked for. Figures name the bench and corner that printed them (``signoff sim``, one run folder each) and say whether they come from the schematic or the extracted cell. Entries written before the cell was drawn come from schematics with estimated wire loads.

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
   With lossless bond wires, the chip's rails rang together against the board near 10 GHz, VSS by +-0.25 V and VDDPA by +-0.3 V at tt, excited by every switch edge. Each bond wire was given 200 ohm (later 300 ohm) across its inductance, which damped the mode. That resistor was a bench model used as a tuning parameter, and it was replaced by the physical wire below.

Bond wires as a physical model
   Each bond wire is now 1 mm of 25 um gold: 0.050 ohm at DC and two R-L sections that follow the skin effect, 0.124 ohm at 990 MHz and 0.393 ohm at 10 GHz, as the skin depth gives them (2.5 um and 0.79 um). ``network`` at tt puts 0.34% of the input power into the four RF wires. ``pa_full`` at tt (schematic) rose from 17.08 to 17.13 dBm with the lighter loss at 990 MHz.

Chip-to-board resonance at 20 GHz
   With the physical wires and switches widened to 3.2 W_opt, ``pa_full`` at ff_cold (schematic) gave 0.525 V above the supply on OUTN against the 0.5 V row. Both rails rang together at about 22 GHz by ±0.17 V, and the pad peaks carried it. An AC sweep of the whole circuit, with a current driven between the chip's VSS and board ground, found a 290 ohm resonance at 20.2 GHz. It moved to 9.9 GHz when the host's 1 pF VREF capacitor was removed, so the loop is that capacitor in series with the detector's on-chip VREF decoupling, closed through the supply bond wires. The loop's characteristic impedance is near 15 ohm, and a 15 ohm poly resistor behind the VREF pin brought the peak down to 45 ohm at 8.8 GHz. ``pa_full`` at ff_cold then gave +0.44 V and -0.36 V. The resistor carries only the detector's microamperes at DC.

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

Coil margin raised before drawing
   After the bond-wire change the typical coil row was met by 0.13 dB (``pa_full`` tt, schematic, 17.13 dBm). Widening the switches and their final and pre-driver stages by 1.25 gave 17.23 dBm and by 1.4 gave 17.27 dBm, with the drive power rising from 47.5 to 57.9 and 63.8 mW, so the gain per milliwatt of drive falls off quickly. Switches of 20 nfet and 44 pfet fingers of 4.5 um a half-bridge (3.2 W_opt) gave 17.26 dBm, 41.4% and 128.5 mW at tt and 40.0% at ss_hot on the schematic, and were drawn.

Extraction cost drive power and slow-corner swing
   On the extracted cell the 3.2 W_opt switches gave 17.21 dBm and 37.8% at tt, with 74.6 mW of drive against 63.1 mW on the schematic, and 34.2% at the ss, 1.62 V, 85 C crossing with low passives, under the 35% row. The gate lines over the switch fingers carry 38 fF (pfet) and 21 fF (nfet) a half-bridge, and the dead time at the slow corners roughly doubles, so the slow corners lose 0.5 dB of coil power where tt loses 0.05 dB. The width was the compromise between the two rows. At 2.9 W_opt (18 and 40 fingers) ``pa_full`` on the extraction gave 17.18 dBm and 39.3% at tt but 34.99% at ss_cold. At 2.6 W_opt (16 and 36 fingers, final stages scaled with them, pre-drivers as in the first circuit) it gives 17.13 dBm and 40.7% at tt, 15.20 dBm and 36.3% at ss_cold and 15.43 dBm and 36.4% at ss_hot. That is the drawn size. The coil margin at tt is 0.13 dB on the extraction, not the 0.3 dB that was aimed for, because a wider switch spends the efficiency margin at the slow corners.

Cell bench stall at the sf crossing
   At sf, 1.98 V and -20 C, the ``cell`` bench (schematic) stopped at 0.5 ns with "timestep too small" at rf_buf's bus-driver node, with gear integration and a 2 ps maximum step. A 1 ps maximum step runs every corner and crossing, and the bench now takes it.

Parked switch nodes below the node row
   A parked cell holds both low-side switches on. At every carrier edge the running cells move the pads, and each parked unit's edge current flows through its low-side switch, so the parked switch nodes fell to -0.61 V at code 11 and to -0.75 and -0.77 V at code 14 at tt (two runs of the ``pa_full`` deck at those codes, extracted cell before the remedy), against the project's -0.5 V node row. The two sides' edge currents are equal and opposite, so a link nfet (121.5 um, 27 fingers) now joins sp and sn of a parked cell and returns one unit's current through the other.

   With the link's gate on an inverter of EN, ``cal`` at tt read -0.27 V on the parked nodes at the calibrated code, but the ``step`` bench (code 14 to 15) failed the row at three corners, -0.61 V at tt, -0.60 V at ss_cold, -0.63 V at ss_hot and -0.48 V at ff_cold, on cell 14's sp node in the one carrier edge after its EN rises. At tt the link let go at 40.51 ns, the cell's n half started at 40.54 ns, and sp reached its lowest at 40.56 ns while its own low-side switch still carried the unit's edge current alone. ``make modes`` on that cell read -0.92 V on cell 14's sn node as MAN enabled it. The link must therefore hold until the cell's first switch edge, whatever the phase of EN against the carrier. Four gates were tried (extracted cell, ``step`` and ``cell`` at the four corners):

   .. list-table::
      :header-rows: 1

      * - Park gate
        - step node lowest (V)
        - Rising dead time at ff_cold (ps)
        - Result
      * - Inverter on EN
        - -0.61 tt, -0.60 ss_cold, -0.63 ss_hot, -0.48 ff_cold
        - 3.35
        - Lets go on EN, one edge before the cell switches.
      * - ngatep AND ngaten, NAND and inverter on the switch gates
        - -0.547 ss_cold, met at the others
        - not recorded
        - Releases too slowly at ss_cold.
      * - The same AND with 4 um NAND pfets and a 6 um inverter nfet
        - -0.448 worst
        - -1.7
        - The NAND and its wire load both nfet switch gates.
      * - NOR of small copies of NOT ngatep and NOT ngaten beside each switch's gate spine, each copy with its own pull-down of ``park`` (kept)
        - -0.386 tt, -0.426 ss_cold, -0.389 ss_hot, -0.403 ff_cold
        - 1.30
        - Meets both rows at the four corners.

   On the way to the kept gate, copies taken from the pre-driver nodes prenp and prenn took the rising dead time at ff_cold to -2.6 ps, because a 5 um pfet drives those nodes and about 5 fF of gate and track cost about 4 ps, where ngate moves about 0.27 ps per fF. A NOR of sp and sn themselves locked at ss_cold (schematic): the link, still on, held the first switching node near 0.3 V, under the gate's threshold, and the cell stayed in a crowbar. A NAND beside the spines followed by one inverter kept the dead time (1.76 ps) but charged a 15 fF lane across the cell through small pfets and let go about 250 ps late, which gave -0.61 V and, with larger devices, -0.50 and -0.51 V at ss_cold. A version with 2 um copy pfets gave 1.67 ps of dead time and -0.489 V at ss_cold, and the 3 um copies were kept for the more even margins (0.30 ps and 74 mV).

   The junction conducts little at these voltages. A DC sweep of a parked sp node's junctions (the low-side switch's and the link's drain sides, tt) gives 4.2 uA at -0.61 V and 0.26 mA at -0.75 V, and integrated over the simulated sp wave of the ``step`` run at tt with the EN inverter, the junction passed 0.08 fC in the failing edge. The electrons that it injects into the substrate are collected by the nearest reverse-biased n regions, the n-wells of the cell's pfet switches on VDDPA about 4 um away across the VDDPA rail, and the holes return through the VSS tap ring around the switch.

   The link costs efficiency at full code, where it is off. Its junction and gate-overlap capacitance adds about 60 fF to every switch node (estimated from the extracted device's areas), and the copies toggle in every running cell. ``pa_full`` at tt gave 17.16 dBm and 37.96% (VDDPA 72.8 mW, VDD 64.2 mW) with the kept gate, 17.16 dBm and 38.4% with the EN inverter, and 17.14 dBm and 40.1% (VDDPA 65.4 mW) without a link.

Layout
------

Stale cells in the build folder
   Magic loaded ``.mag`` files left by an earlier run in the layout folder, so each script empties its own folder (``build/layout/CELL``) first.

False capm.11 errors between the halves
   Magic reported them where the two mirrored halves met, so the unit capacitors are placed in the top cell.

Switch straps swapped
   The source strap landed on the drain half of the switch and shorted VDDPA, VSS and the switch nodes. LVS found it, and the switches are drawn with their channel side up.

Wide-metal spacing
   A wide source join made the rail wide metal (met2.3a/b). Rail links are strips under 3 um, with a 0.3 um split in the strap.

Single-finger devices off centre
   The kit's generator shifts a device when one gate contact side is turned off, so both contacts are kept and the rail-side pad is widened for minimum area.

Poly bar short of the fingers
   On the pfets the poly bar stopped 0.025 um short of the uncontacted fingers (poly.2). It now starts 0.11 um from the diffusion.

Every finger a device of its own
   Magic extracts every finger as a transistor, 218 a cell against the schematic's 48, and ``pa_full`` at tt on that netlist took 45.5 CPU minutes (run directly) and timed out at 20 minutes under signoff. The layout script writes its own extraction, in which the identical fingers of a transistor stand once with ``m`` and ``mult`` (``mult`` carries the whole area into the kit's mismatch term), and both configurations point at it with ``extracted``. It holds the same 792.8 fF of wiring as Magic's, and the ``unit`` bench reads it within 0.004 points of Magic's own netlist. Every inner net is labelled with its schematic name so that the benches' probes still find it. A first version that wrote each transistor as one wide device with ``nf`` stopped the ``cell`` bench at ff_cold with "timestep too small".

Metal4 over the MIM counted as capacitance
   The extraction adds 135 fF from each switch node to its pad side across the unit, 4.7% of the unit, so every extracted bench sees units near 3.02 pF. The ``network`` bench keeps the kit's MIM alone.

Unit bench clock
   The ``unit`` bench first took CKP and CKN from a kit inv_2, whose pull-up and pull-down are 69% and 134% of one cell's share of rf_buf's bus drivers, which skewed the duty at ss_cold and read 64.5%. It now drives the cell through an inverter sized as a fifteenth of those bus drivers, with its share of the bus capacitance.

Dead time doubled at the slow corners
   Most of the capacitance that extraction adds to the driver sits in the devices' own metal1 along the gates (pdelp 4.7 fF, prepp 13.8 fF, pgatep 38.5 fF, ngatep 21.2 fF), not in the routing, and compacting the channel moved almost nothing. The weak delay devices were sized for the schematic, so on the extraction the dead time went from 66 to 86 ps to 94 to 139 ps at ss_cold, and the ``unit`` bench lost 0.76 dB of fundamental there against 0.22 dB at tt. The weak nfet went from 0.65 to 0.8 um and the weak pfet from 0.7 to 0.85 um.

Carrier buffer skew from the host
   On ``rf_buf``'s block bench (tt, schematic) the host's kit inverters bring 18.7 ps of skew between INP and INN, and with the cross-coupled pair at 2 and 1 um up to 18.2 ps of it reached the ends of the clock buses at ss_hot. The pair's correction also moves with temperature: at 4 and 2 um it overshot to 9.9 ps at ss_cold, at 6 and 3 um to 13.8 ps. At half the input inverters' strength (3 and 1.5 um) the extracted buffer holds at most 9.7 ps (``signoff/rf_buf.toml``, row ``clock_skew``, 12 ps).

via3 under the kit's cut size
   The carrier buffer's via3 was first drawn 0.2 um square, under the kit's 0.32 um contact, so the GDS that Magic writes had no cut there. LVS reported a floating latch gate while DRC passed. The vias are drawn at 0.32 um.

Tap track coupled to the follower nodes
   On the extracted ``det`` at tt the tap drifted about 5 mV after the detector's release, coupled from the hraw and div tracks beside it in the channel. The tap track now runs between VSS and VREF.

Tap segment too coarse
   With units of 5.25 um, one segment moved the extracted ``det`` bench's threshold by 18.5 mV (0.214 dB) at tt, over the 0.2 dB line. The tap is 88 units of 4.775 um, 16.8 mV (0.195 dB) a segment. The schematic ``det`` bench read 0.7437 V at tt, the design value, and on the extraction the tap was set again to 46 units over 42, which reads 0.7510 V, 7.3 mV (0.085 dB) above it and inside half a segment.

Hold filter loaded by its own wiring
   On the extracted ``det`` the hmid and hlow tracks spanned about 170 um and added about 30 fF to each 54 fF filter capacitor, and ``detcmp`` at ff_cold read 1.44 mV of chain offset. The filter capacitors now stand beside their resistors (about 9 fF of wiring).

Comparator preamplifier slowed by its wiring
   On the extracted ``cmp`` (det schematic) ``cmp_decision_neg`` failed at ss_hot with a chain offset of -1.69 mV, because about 12.5 fF of drawn wiring at an and ap added to the 2.75 um output MIMs and slowed the preamplifier past the hold filter's lag. The MIMs were removed and the wiring (10.4 fF a side) took their place.

Comparator offset from its track order
   The first channel router placed outp next to sp and xp next to CLK, which loaded outp with 13.59 fF against 13.17 fF on outn, and the extracted ``cmp`` alone read -0.61 to -0.98 mV. Fixed, mirrored track orders with blank tracks opposite nets that have no twin give 13.63 and 13.62 fF and +0.11 to +0.17 mV (``signoff/cmp.toml``, row ``cmp_offset``).

Split gate fingers
   The kit's generator contacts short fingers on alternate sides, which left one finger of the comparator's tail device open in LVS. A poly bar joins the fingers on the contacted side. A via2 spacing error where two stubs of one net landed 0.11 um apart was mended by letting stubs within 0.6 um share a via.

Floorplan and wire loads
------------------------

Routing loss over its budget
   The first floorplan's centre-fed ladders (summing buses 20 um, VSS 60 um, VDDPA 40 um, pad straps 40 um) lost 1.28 mW at tt in ``pa_full`` (extracted pa_cell and rf_buf), VSS 0.44 mW and the summing buses 0.52 mW of it, against the 1 mW that the budget holds for the routing and the supply bond wires together. Summing buses of 30 um on metal4 and metal5, VSS of 100 um on metal4, VDDPA of 60 um on metal5 and pad straps of 60 um bring the ladders to 0.84 mW, and the coil row rose by 0.019 dB. With the supply bond wires' DC loss (about 0.22 mW, a hand figure) the line stands near 1.06 mW, slightly over the budget, and was left there because the coil and efficiency rows hold.

Transfer bench and the clock ladders
   The model's transfer bench drives the switch nodes through the cells' clock pins with pa_cell reduced to its capacitors, so the clock ladders would have stood in series with the units. That bench shorts them.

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

Threshold 0.4 V high with a larger follower
   The first resize of the followers for matching (W=64, L=1.5, hold capacitor still 0.2 pF) put the ``det`` threshold at 1.15 to 1.17 V. The larger gate capacitance coupled the carrier onto the hold node, and HOLD followed the ripple's mean. A larger hold capacitor, a smaller C2 and a tap retune mended it.

Hold capacitor against corner spread
   At 1.8 pF on HOLD the threshold spread over 53 to 63 mV between the corners, and at 0.8 pF over 20 to 25 mV, because the ripple term drifts against the clamp level over the corners.

Divider loaded by the follower gate
   With C2 at 17 um square the coupling time constant rose to 3.1 ns at tt and the divider ratio fell. C2 of 14 um and a 5-square coupling resistor brought it to 1.7 to 2.8 ns over the corners.

Preamplifier pair and the decision rows
   The wider preamplifier pair slowed the hold filter and gave -1.4 to -3.4 mV of offset without mismatch at ss_hot, which failed ``cmp_decision_neg``. Shorter filter resistors and smaller output capacitors mended ss_hot, but then ff_cold sat at +0.8 to +1.06 mV, with ±0.45 mV of carrier-ripple error that depended on the strobe's phase. A third hold-filter section brought every corner within ±0.56 mV.

Offset left by the latch
   Resizing the detector alone left a worst sample of -7.77 mV (σ 2.35 mV) on ``offset`` at ss_cold. A fit of each sample's offset against its devices' threshold shifts showed the 0.15 um latch nfets (1.3 mV σ) and the preamplifier pair (1.05 mV) as large as the followers. Latch nfets of 0.3 um and a 32 um preamplifier pair gave σ 1.70 mV and a worst sample of -5.16 mV.

Chain offset over the corners
   With det and cmp both extracted (rf_buf and pa_cell too), ``detcmp`` read a chain offset of +1.69, +1.19, +0.94 and +1.94 mV at tt, ss_cold, ss_hot and ff_cold without mismatch, so ``cmp_decision_pos`` failed at three corners. The offset is the difference between what the comparator sees at the strobe and the two-period mean of HOLD - REPL, about the hold node's drift at the strobe times the difference between that mean's 1 ns centroid and the preamplifier's lag. HOLD drifts fastest at ff_cold, where the kit's low resistor and capacitor corners also make the preamplifier fastest, and slowest at ss_hot, where its lag is longest. Three attempts were made. First, the preamplifier's 2.75 um output MIMs were removed when the extracted cmp alone lagged too much against the schematic det (ss_hot -1.69 mV), which left the extracted pair positive. Second, the detector's hold-filter capacitors were moved beside their resistors, which took ff_cold from 1.44 to 1.06 mV with the schematic cmp. Third, capacitance at an and ap was swept on the extracted netlists of both blocks: 0, 1.5, 2 and 2.75 um MIMs added to the netlist gave ss_hot +0.94, +0.19, -0.31 and -1.19 mV and ff_cold +1.94, +1.56, +1.31 and +0.94 mV, and drawn MIMs of 2.75 and 2.4 um gave ss_hot -1.56 and -1.06 mV against ff_cold +0.69 and +0.94 mV. The offset moves about 0.15 mV/fF at ss_hot and 0.07 mV/fF at ff_cold, so the two corners stay about 2 mV apart, and the window of capacitance in which both lie inside 1 mV is narrower than the drawn wiring's own uncertainty. The 2.4 um MIMs are kept (tt +0.31, ss_cold -0.19, ss_hot -1.06, ff_cold +0.94 mV, ``signoff sim`` of commit "cmp: 2.4 um output MIMs drawn again"), and ``cmp_decision_neg`` stays pending at ss_hot. A remedy would have to make the lag track the drift over the corners, for example a preamplifier load whose time constant does not follow the resistor and capacitor corners, or a shorter drift at the strobe, and was not tried.

Calibration bench
-----------------

Settling fit on a ringing envelope
   A plain exponential fit to the coil envelope after a code change read 1.3 to 2.2 ns, because the envelope overshoots by up to 1.6 dB and rings near 44 MHz, the beat of the coil loop and the L-section. ``cal`` fits a damped cosine with its frequency free and reads 4.8 to 7.9 ns.

Envelope window leaked the carrier's second harmonic
   A one-period envelope window let the image at twice the carrier into the amplitude while the envelope moved, which gave 5% error in the time constant on synthetic data. The envelope is a one-period average taken twice.

A coarser step did not save time
   ngspice's own error control already takes steps of about 5 ps at the switching edges, so raising cal's maximum step from 5 to 10 ps saved 2% of its CPU time (908 s to 891 s at tt, schematic). The 10 ps run gave the same code (11) and 0.013 dB less coil power. The whole-circuit benches then moved to the KLU solver, which was a fifth faster on ``pa_full`` at tt with the same figures to 0.001 dB, and cal ends at 390 ns instead of 470 ns.

Trip point outside its bracket
   The trip point is where HOLD - REPL at the strobe crosses zero, interpolated in dB between the highest kept and the lowest refused trial. At ss_cold on the schematic the kept trial read -1.6 mV, so the comparator's own offset kept it and the zero crossing fell 0.07 dB below the kept trial's power. The figure is the detector's trip, not the comparator's.

Transient stopped at a clock corner
   ``cal`` at ff, 1.62 V, -20 C with low passives stopped in one of six mismatch samples (sample 20005 of the draw ``--seed 2``, schematic det and cmp, commit "pa_full prints the switch-node edge spread") with "Timestep too small" at exactly 100 ns, the host clock's falling corner, naming ``ven#branch``. The raw file's last accepted point lies 1 fs before that corner. A logic event had put a time point there, and with XSPICE loaded and a 10 ps maximum step ngspice merges breakpoints only when they lie within 1e-21 s (ten times its smallest step), so the solver had to take the remaining 1 fs. A trapezoidal step that short leaves the matrix too poorly conditioned for Newton to converge, the first unknown to fail being a host source's near-zero branch current, and the step was cut down to 1.25e-23 s. The samples of the default draw (1 to 6) ran through. ``cal`` now sets ``minbreak`` to 0.1 ps, which merges breakpoints that close and changes no waveform that a figure reads. Before and after at tt: code 11, 14.5272 and 14.5271 dBm, trip point 14.5299 and 14.5298 dBm, DONE at 312.704 ns in both, the pads' lowest voltage -0.0031 and -0.0032 V and their highest 0.4468 and 0.4471 V above the supply. After, every sample of that draw completed at the crossing (record below).

Real-number model
-----------------

Pad swing read 3.8% low at tt
   The first switch bench drove one cell into a resistive 40 ohm load, as the ``cell`` bench does. ``model_agree`` at tt then gave a full-code pad swing of 1.096 V against the transistors' 1.139 V (3.8%), an efficiency of 39.3% against 40.9%, and 0.107 dB on coil power. The network's impedance at the harmonics shapes the switching edges, so the bench now puts one cell into its fifteenth share of the pads, package, network and coil for 80 periods, and the pad wave takes harmonics 1 to 15 (the even ones are common mode, because the two half-bridges switch half a period apart). tt then read 0.76% and 0.047 dB.

Threshold from the square wave
   With the ``det`` bench's threshold, measured on a square wave (0.744 V at tt), the model calibrated to code 10 and 13.8 dBm at tt against the transistors' 11 and 14.53 dBm. The detector reads mean - min differently for a different wave shape, so the model finds its threshold on its own synthesised pad wave (0.838 V at tt), together with the comparator's own offset in the same deck and timing.

Pad swing read 9.9% low at ss_cold
   With the cell still on ideal supplies, ``model_agree`` at ss_cold gave 0.846 V against the transistors' 0.939 V, while tt agreed within 0.8%. In the whole circuit the supply bond wires and the decoupling carry the pads' eighth harmonic at ss_cold, which the ideal supplies left out. The switch bench now feeds the cell through its share of the supply package and of the on-chip decoupling, and ss_cold read 2.0% and tt 1.8%.

Model and transistors one code apart at ss_cold
   The model scales the coil amplitude as exactly n/15 of its full-code value, where the transistors' calibrated code 12 at ss_cold gives 14.07 dBm against the model's 13.86 dBm. The transistors' trip point at ss_cold (14.60 dBm) lies 0.04 dB above the model's code 13, so the model keeps code 13 (14.56 dBm) and ``cal`` ends at 12. A transistor run at code 11 at tt gave a pad swing of 0.894 V where n/15 of the full-code wave gives about 0.84 V, while the coil power agreed within 0.02 dB, so the pad wave at part codes is not a scaled copy of the full-code wave. The part-code power excess at the slow corners was not traced further. Both codes lie inside the window.

Part-code pad swing read low
   ``model_agree`` at tt (commit "Datasheet: mode pins, the modes' timing and the trim table", park link in the cell) read the p pad's mean - min 4.41% low at full code (1.196 V against 1.252 V) and 3.48% low at code 12 (0.851 V against 0.882 V), against project rows of 5% and 2.5%, while the coil power agreed within 0.015 and 0.039 dB. The transistors' pad wave repeats within 0.2 mV over the 40 periods read, and its own 15 harmonics give its mean - min within 0.6%, so the shortfall lies in the model's harmonics. Harmonic by harmonic the odd (differential) ones agree within 3.2% up to the fifth, and the even (common-mode) ones 2, 4, 6 and 10 stand at 0.57 to 0.71 of the transistors', already at the switch nodes (37 against 60 mV at the second harmonic), so the part-code term itself is sound and carries the full-code shortfall. Three changes to the switch benches were tried on the same run folder at tt:

   .. list-table::
      :header-rows: 1

      * - Change
        - Full code
        - Code 12
      * - rf_buf's own output waves (its block bench with fifteen pin loads) on the cells' clock pins, instead of each cell's share of the bus drivers
        - -4.06%
        - -3.00%
      * - The detector's input as 25 or 50 fF on the p pad's share
        - -4.23%, -4.48%
        - not run
      * - rf_pad's share (clamps and bias resistors at a fifteenth of their width, 13.3 fF of metal) instead of a linear pad share; the common-mode admittance at harmonics 1 to 4 then matches the top level's AC within 2%, against 11% low before
        - -4.53%
        - -3.48% (-2.92% with the first change)

   As a diagnosis only, the whole circuit's own clock wave at cell 7's pins, put on the switch bench's pins, brought the even harmonics within 10% of the transistors', but moved the odd ones so that the swing read 6.45% low. The even harmonics come from the clock's duty and edges at the pins in the array (48.5% duty at cell 7 against 49.4% in the switch bench), and the mean - min depends on the harmonics' phases more closely than the shared bench holds them. None of the three was kept, because none meets the row and each adds a bench dependence. With the park gate that the cell now has, the CI run of the commit "Park link's fourth gate kept" read the code-12 swing 2.92% low at tt and 3.01% high at ff_cold, and met the row at ss_cold (1.85%) and ss_hot (2.32%). ``model_part_pad_agreement`` stays in ``signoff/pending`` with those figures.

A planted tap slip stopped the model again
   In run E (the CI run of the commit "Park link's fourth gate kept") the ``tap_digits`` fault (the tap's lower arm drawn with 32 units for 42) was not caught, because the model stopped at ss_cold and one more corner with HOLD - REPL still at +24.5 mV at 1.2 of the code-12 wave, so ``model_cal_power`` gave no value instead of failing. The detector deck now also reads the code-12 wave, which is smaller than the full-code wave, so the slip's raised threshold lies past the end of the bracket. The model then ran the detector deck again over 0.2 to 2.0 of the wave when the first bracket held no crossing, and in run F the fault was caught at every corner. The deck now walks that range from 1.0 outward (next entry).

CI outran its time on a slower machine
   On an 8-core EPYC at 2.0 GHz, CI took 141 and 126 minutes (runs G and H under "CPU minutes"), and a CI run of a submission stopped at its 7200 s. With eight decks at once each ran 1.3 to 2.6 times its minutes alone. The model benches and ``offset`` held most of it, and four changes were made:

   - The detector deck ran 17 transients (five shares of each wave, then seven bisection steps) with a 5 ps largest step: 4.7 minutes alone for one ss_cold mismatch sample, in each of the 30 spread samples and in ``model``, ``model_agree`` and the ``tap_digits`` fault, where it ran a second time over the wider range. It now walks from the share 1.0 outward until HOLD - REPL changes sign, which is two runs a wave near the design threshold and gives the same bracketing pair as before, and it takes 20 ps steps. Against 5 ps that moved the threshold share by 0.05% and HOLD - REPL by 0.3 mV at most and left the trip unchanged, at ff_cold and in that sample (ngspice on copies of run H's decks; 1.1 minutes for that sample). ``model`` at tt (``signoff sim``) then printed the calibrated code and power of run H, 11 and 14.5932 dBm, with the thresholds within 0.02%.
   - ``model_agree`` ran the full-code and the code-12 transients of the whole circuit in one command, 35 of its 40 minutes at ss_hot and ff_cold in run H, and the model's own limit of 15 minutes on each simulation stopped its full-code transient at tt and ss_cold. The code-12 comparison is now the bench ``model_part``, and the model sets no wall-clock limit of its own; the bench's minutes bound the command.
   - ``model``, ``model_agree`` and ``model_part`` ran the same five block benches at a corner. They now share one run of each through ``build/model_cache``, keyed by a hash of the deck and of the files it includes, comment lines left out; a lock for each key makes the second bench wait for the first's run.
   - ``offset``'s nine bisection runs took 10 ps steps. With 20 ps the trip moved by -0.16 mV (two bisection steps) both without mismatch and in sample 1, so with the nominal trip recorded again (5.742 mV, ``signoff sim`` at ss_cold) sample 1's offset stays -1.48 mV, in half the time.

   Run I, the first CI run with these changes, was stopped after 47 minutes of rows, because ``cal`` at ff_cold had reached the 40 minutes that its bench then had while writing its raw file (its simulation had ended), and because the minutes of its runs so far put the whole CI near 115 minutes. Three more changes followed:

   - ``cal`` may take 60 minutes and ``pa_full`` 30 (33 to 40 and 18 minutes in run I, with eight whole-circuit decks at once).
   - signoff started the benches in the order of their first rows, so ``model_part``'s four runs of about 20 minutes (``signoff sim`` at tt), whose rows stood last, would have run alone at the end. The project rows of ``model_part``, ``step`` and ``offset`` now come first.
   - The part-code switch bench stops at 40 periods instead of 60: at tt its phasors moved by 0.002 dB at the fundamental, at most 0.8% at the harmonics and 0.5% in the supply power, for a third less time in each of the 30 spread samples; ``model`` at ss_cold (``signoff sim``) then printed 14.6803 dBm at code 13 against run I's 14.6806. The full-code switch bench stops at 60 instead of 90, which moved its phasors by 0.0003 dB at the fundamental, at most 0.2% at the harmonics and 0.1% in the supply power.

   Run J, the CI run with all seven changes, took 92 minutes on the same machine (81 of rows and 6.5 of faults, against 101 and 21 in run H) and ended green; it is still over the 60 minutes that CI must keep (record under "CPU minutes").

   Tried on run H's decks and not kept: a 10 ps step on ``pa_full`` at tt moved the coil power by -0.026 dB, the efficiency by -0.23 points and the lowest node by 17 mV towards zero, for 43% fewer time points; 5 ps on the part-code switch bench moved its 9th to 14th harmonics by up to 29%; 20 ps in ``det`` at tt (``signoff sim``) moved the threshold by -0.34% (0.7516 against 0.7542 V).

Logic and flow
--------------

Concurrent flows in one folder
   ``signoff sim`` with several corners starts a command bench once for each corner even with ``no_corners``, and the flow script worked in ``build/flow``, so four flows ran in one folder and three of them stopped on a missing log. The script now works under ``$SIGNOFF_DIR``.

Mode logic over the die
   With MAN, CODE_IN, TRIM and LOW the logic grew from about 1240 to about 3300 um² of cells (tt mapping), mostly from 40 more flops and the trim table, and the flow stopped in global placement at 128.7% utilisation on the 70 um die. 80 um at a placement density of 0.9 failed detailed placement in clock-tree synthesis, and 85 um at 0.8 closed with 0.36 ns of setup slack. The die is 90 um at 0.7, which closes with 0.60 ns of setup slack and 0.11 ns of hold slack over the slow and fast Liberty with the 5% derate (``flow/run.sh``). The worst path runs from the calibrated code through the trim table, the comparison, the one-cell step and the thermometer. The macro grows to 1287.6 by 853.5 um.

A planted fault that no longer applied
   Renaming the state after the search and adding a line inside the hunk of ``lsb_always_kept`` would have left that patch unable to apply. The state keeps its name APPLY, and the search's result is taken from ``code_next`` outside the hunk, so the patch still means a search that ends one code high.

Testbench waits on an edge already passed
   A case that waited for an edge count the logic had already reached hung the testbench, partly because the edge counter restarts on EN's rise in the same time step. The helper task records a failure instead of waiting, and EN is raised 1 ps after its counters are cleared.

Bench script printed figures after a crash
   ``rtl/tb/logic_bench.sh`` printed ``failures = 0`` when a testbench stopped before its summary. It now prints no figure unless both testbenches report exactly once, so a crash fails the row.

Icarus 12 and the reset testbench
   Icarus 12 rejects ``return`` in a task and an array initialiser, which the reset testbench had. Both were rewritten, and it runs in Icarus 12 and 13. The model's testbench still needs Icarus 13 for its array initialisers.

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

Records
-------

Loss split at tt
   From ``pa_full`` at tt on the extracted cell (2.6 W_opt) and ``network`` at tt. The coil takes 51.7 mW of 127.0 mW. The switch nodes deliver 57.4 mW into the arrays and the network, of which the board network's inductor, tank and shunt capacitor take 4.7 mW (8.1%), the four RF bond wires 0.2 mW (0.3%) and the pads and arrays on chip 0.8 mW (1.4%). VDDPA supplies 64.4 mW, so the switches lose 7.1 mW, about 3.2 mW of it in conduction (54 mA peak through 2.14 ohm) and the rest in switch-node charging and harmonic current. VDD supplies 62.6 mW to the drivers, rf_buf, the enable buffers and the sense blocks, against 27 mW for the switch gates alone in the sizing script.

Mismatch
   ``offset`` at ss_cold with 30 fixed-seed samples (schematic) gave a worst combined detector and comparator offset of -5.16 mV at HOLD - REPL (range -5.16 to +2.42 mV, σ 1.70 mV) against the 7 mV line, down from -14.73 mV with the first circuit's devices. The bench subtracts the trip that it prints at ss_cold without mismatch (-0.195 mV), which must be recorded again after any change to det, cmp or the bench's stimulus.

Mismatch with det and cmp drawn
   ``offset`` at ss_cold with 30 fixed-seed samples, det and cmp extracted (CI run of the commit "README: drawn blocks, floorplan and configurations"), gave a worst offset of -4.84 mV at HOLD - REPL (range -4.84 to +3.52 mV, σ 2.07 mV) against the 7 mV line. The nominal trip without mismatch moved from -0.195 mV on the schematics to +5.90 mV on the extractions, because the drawn detector's threshold no longer sits on the bench's stimulus, and ``det_cmp_offset_nominal`` now holds the recorded constant.

Maximum step of cal
   ``cal`` at tt on the schematic (3.2 W_opt switches, first detector) with a 5 ps maximum step gave code 11, 14.4405 dBm and 312.70 ns, and with 10 ps code 11, 14.4276 dBm and 312.70 ns, 0.013 dB apart. cal runs at 10 ps.

Crossings
   Run once outside CI (``make crossings`` runs the same set) on the final circuit with the extracted cell, except ``det``, ``detcmp`` and ``network``, which are schematics. The crossings are ff at 1.62 V and 85 C with low passives (ff_hot_low), ss at 1.62 V and 85 C with low passives (ss_hot_lowpass), ff at 1.98 V and -20 C with high passives (ff_cold_highpass), and sf and fs at 1.98 V, -20 C, low passives and at 1.62 V, 85 C, high passives. Every run finished and every row held.

   .. list-table::
      :header-rows: 1

      * - Crossing
        - Coil (dBm)
        - Efficiency (%)
        - Nodes (V)
        - Calibrated (dBm, code)
        - Trip point (dBm)
        - Dead time (ps)
      * - ff_hot_low
        - 16.27
        - 39.7
        - -0.29, +0.25
        - 14.33, 12
        - 14.70
        - 18.8, 12.5
      * - ss_hot_lowpass
        - 15.90
        - 38.5
        - -0.19, +0.14
        - 14.80, 13
        - 14.82
        - 45.2, 44.7
      * - ff_cold_highpass
        - 18.24
        - 41.6
        - -0.34, +0.34
        - 13.74, 9
        - 14.36
        - 3.3, 10.2
      * - sf_cold, fs_cold
        -
        -
        -
        -
        -
        - 7.6, 20.4 and 14.2, 8.0
      * - sf_hot, fs_hot
        -
        -
        -
        -
        -
        - 25.9, 33.4 and 40.4, 19.6

   ``network`` stayed within 3.92% at every crossing. ``det`` read its threshold between 0.718 and 0.783 V at the three crossings and between 0.710 and 0.791 V at the VREF limits there, with a step residual within 3.4 mV. ``detcmp`` decided right at +1 mV and -1 mV at all three, with 31 mV of headroom at ff_hot_low, the least. The envelope's settling time constant in ``cal`` was at most 7.3 ns over the corners and crossings, under the 8.7 ns at which the settle phase would grow. The smallest dead time is 3.3 ps at ff_cold and ff_cold_highpass, on the rising edge.

Trip point over the corners
   ``cal`` reads the trip point as coil power between 14.53 and 14.75 dBm over the four corners (0.22 dB end to end) and between 14.36 and 14.82 dBm with the three crossings (0.46 dB), against the 0.5 dB held for it. The calibrated power lies between 13.74 and 14.80 dBm over all seven.

VREF limits
   ``cal`` at tt with the host's VREF source at 0.594 V ended at code 10 and 13.68 dBm (trip point 14.43 dBm), and at 0.606 V at code 11 and 14.53 dBm (trip point 14.61 dBm), 0.18 dB apart. The detector's tap current (about 3 uA) through the host's 1 kohm holds the pin about 3 mV below the source. ``det_threshold_vref`` prints the block-bench threshold at both limits at every corner in CI.

Mode ramps through d_cosim
   ``make modes`` (``signoff sim bench/modes.toml man_ramp trim_ramp --corner ff_cold``) was run twice outside CI, both times on the four drawn blocks as extracted. Run 1 had the cell before the park link and the logic of commit "ribcoil_cal: manual mode, trim table, ramps of one cell each 10 clocks, synchronised host pins and LOW" (the merged logic renames one state and behaves the same). Run 2 had commit "Datasheet: mode pins, the modes' timing and the trim table", with the park link on an inverter of EN. In run 2 both transients reached their stop time (1600 and 1700 ns) and then failed their last step with "Timestep too small" at exactly that time, which fell on a CLK edge, so signoff ran no post script. ``ribcoil.ramp`` was run by hand on the raw files that ngspice had written, with ``--vdd 1.98``. The decks now stop 5 ns off the clock grid, and that change has not been run. Neither run was repeated on the park gate that the cell now has.

   .. list-table::
      :header-rows: 1

      * - Run (ff_cold)
        - Code path
        - DONE after EN (ns)
        - Ramp steps, largest, spacing
        - Pads lowest, highest over supply (V)
        - Nodes lowest, highest over supply (V)
        - CPU (min)
      * - 1, MAN, CODE_IN = 15
        - 0 to 15
        - 1532.7
        - 15, 1 cell, 100.0 ns
        - -0.39, +0.48
        - -0.90, not read
        - 67
      * - 1, TRIM -4, then +3 at 802.5 ns
        - search 8, 12, 10, 11, 10; ramp to 6; ramp to 14
        - 712.7 and 1552.7
        - 12, 1 cell, 100.0 ns
        - -0.34, +0.46
        - -0.91, not read
        - 73
      * - 2, MAN, CODE_IN = 15
        - 0 to 15
        - 1532.7
        - 15, 1 cell, 100.0 ns
        - -0.42, +0.49
        - -0.92, +0.50
        - 62
      * - 2, TRIM -4, then +3
        - search, ramp down, ramp to 14 (path not read)
        - 1552.7 (last rise)
        - 12, 1 cell, 100.0 ns
        - -0.34, +0.50
        - -0.38, +0.51
        - 65

   In run 1's TRIM run DONE fell at 850.3 ns, 47.8 ns after the host's change (the synchroniser and the two agreeing samples, then the first step on the same edge), and rose again one period after the last step. In run 1 the ramps stayed within -0.34 V and +0.38 V on the pads. Run 2's figures cover the whole run, and its ramps were not read apart. The lowest nodes are the switch nodes of the cell being enabled: in run 2's MAN run cell 11's sn reached -0.55 V, cell 12's -0.66 V, cell 13's -0.77 V and cell 14's -0.92 V in the edge after each EN rose, the case of the ``step`` bench at a less favourable phase of EN, which the kept park gate removes (the entry on parked switch nodes above). In run 2's TRIM run the highest point, +0.506 V on the summing buses at 107 ns, comes from the search's own step from code 8 to 12, not from a ramp; ``cal`` at ff_cold on the same cell read +0.499 V on the pads there.

CPU minutes
   Run E, the CI run of the commit "Park link's fourth gate kept" (``.ci/run`` on a clean clone, 8 cores of this machine, the slower one), took about 70 minutes of wall time, over the 60 minutes that CI must keep: the four block configurations about 2 minutes, ``ribcoil.toml``'s rows 58.4 minutes and its four faults 8.1 minutes. The rows' runs add up to about 434 CPU minutes, so even with every core busy they need 54 minutes. The model's commands cost most: ``model_spread`` reruns the switch, part-code and detector benches in each of its 30 samples (4.0 minutes a sample, 120 in all), and ``model_agree`` runs its block benches (4.6 minutes at tt), the full-code transient that ``pa_full`` also runs (8.0) and its code-12 transient (9.1). Minutes a run, as the time between each run's deck and its log:

   .. list-table::
      :header-rows: 1

      * - Bench (run E)
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - cal
        - 17.9
        - 20.2
        - 18.5
        - 20.9
      * - model_agree (block benches, full-code and code-12 transients)
        - 21.8
        - 22.0
        - 21.9
        - 22.8
      * - pa_full
        - 10.1
        - 9.9
        - 9.5
        - 10.4
      * - step (new)
        - 6.4
        - 6.0
        - 6.4
        - 6.7
      * - model
        - 4.1
        - 3.9
        - 4.1
        - 4.2
      * - cell
        - 2.6
        - 2.8
        - 2.8
        - 3.1
      * - detcmp
        - 1.7
        - 1.8
        - 1.7
        - 1.7
      * - det (each of three VREF points)
        - 0.6 to 0.7
        - 0.6 to 0.7
        - 0.6 to 0.7
        - 0.5 to 0.7
      * - offset (30 samples and the nominal run)
        -
        - 1.1 to 1.3 each, 37 in all
        -
        -
      * - model_spread (30 samples)
        -
        - 3.9 to 4.1 each, 120 in all
        -
        -

   ``flow`` took 3.2 minutes, ``logic``, ``network`` and ``sizing`` seconds. The earlier runs below were made before the modes, the part-code benches and the step bench.

   Run F, the CI run of the commit "Model: the detector tries its two brackets in one loop rather than calling itself" (``.ci/run`` on a clean clone, empty HOME, nothing else running), ended green (exit 0, SIGNOFF OPEN with only the rows of ``signoff/pending`` failing, every fault caught) after about 81 minutes: ``ribcoil.toml``'s rows 62.9 minutes and its faults 13.5 minutes, since ``tap_digits`` now runs the detector deck twice at each corner. Its runs read 5 to 15% slower than run E's (``pa_full`` 10.7 to 11.7 minutes, ``cal`` 20.2 to 24.3), and every figure of the datasheet's table is the same to the digits printed there. CI therefore still misses its 60 minutes by about 21.

   Run G, the CI run of the commit "Datasheet and README: EN low before the carrier starts or returns" (documents only since run F; ``.ci/run`` on a clean clone, empty HOME, nothing else running), failed after 141 minutes (exit 2) on a machine of 8 cores of AMD EPYC, family 23 model 1 at 2.0 GHz with 8 MB of L3. The block configurations gave SIGNOFF PASS and ``ribcoil.toml``'s four faults were caught, but with eight decks at once no ``pa_full`` finished in its 20 minutes, no ``cal`` in its 40, and ``model_agree``'s full-code transient stopped at its own 15, so their rows gave no value; ``cmp_decision_neg`` failed as it stands in ``signoff/pending``, and every other row passed. The runs that finished took 1.3 to 2.6 times run E's minutes (``cell`` 5.9 to 6.9, ``model`` 10.2 to 11.0, ``step`` 7.8 to 8.9, ``detcmp`` 3.2 to 5.3, ``model_spread`` 47 for its 30 samples). ``pa_full`` at tt alone on the same machine afterwards (``signoff sim -j 1``, the extracted blocks) finished in 10 minutes with run E's figures (17.159 dBm, 37.957%), and a pure-Python loop took 7.8 s alone and 7.3 to 10.2 s eight at once, so the decks (the cell bench's held 0.7 to 0.9 GB each) are held up by the memory system rather than by the cores.

   Run H, the CI run of the commit "Design notes: run G" on the same machine (``.ci/run`` on a clean clone beside the shared documents, empty HOME, CI=true, nothing else running), failed after 126 minutes (exit 2): ``ribcoil.toml``'s rows 101 minutes and its faults 21. The block configurations gave SIGNOFF PASS and the four faults were caught. ``pa_full`` (13.9 to 16.2 minutes) and ``cal`` (26.5 to 32.7) finished this time, and 40 of the 45 rows passed; ``cmp_decision_neg`` failed as it stands in ``signoff/pending``, and ``model_agree``'s full-code transient stopped at its own 15 minutes at tt and ss_cold, so its four rows gave no value there. At ss_hot and ff_cold it read 0.023 and 0.013 dB at full code, 0.086 and 0.015 dB at code 12, and a code-12 pad agreement of 2.32% and 3.01%. Its coil power (15.89 to 18.17 dBm), efficiency (37.13 to 38.04%, 37.96% at tt), calibrated power (14.49 to 14.72 dBm) and node extremes (-0.42 and +0.42 V) are the figures that the datasheet prints from run E; its other figures were not compared.

   Run I, the CI run of the commit "Model and offset benches in less CPU time" on the same machine, was stopped by its process ids after 47 minutes of rows, when ``cal`` at ff_cold had used up its 40 minutes (entry "CI outran its time on a slower machine").

   Run J, the CI run of the commit "CI on the slower machine" on the same machine (``.ci/run`` on a clean clone beside the shared documents, empty HOME, CI=true, nothing else running), ended green after 92 minutes (5517 s, exit 0): the block configurations SIGNOFF PASS, ``ribcoil.toml`` SIGNOFF OPEN with 43 of 45 rows passed in 81 minutes, the two failing being those of ``signoff/pending``, and its four faults caught in 6.5 minutes. Its runs add up to about 645 CPU minutes, so the eight cores stayed busy to the end. CI thus still misses its 60 minutes on this machine by about 32. Minutes a run, as the time between each run's deck and its log:

   .. list-table::
      :header-rows: 1

      * - Bench (run J)
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - cal
        - 33.7
        - 34.5
        - 32.0
        - 39.1
      * - model_agree (block benches 4, full-code transient 17)
        - 21.1
        - 20.6
        - 21.1
        - 21.9
      * - pa_full
        - 17.3
        - 16.0
        - 17.3
        - 19.6
      * - model_part (block benches from the cache)
        - 16
        - 16
        - 16
        - 18
      * - step
        - 10.9
        - 11.0
        - 11.7
        - 12.1
      * - cell
        - 5.6
        - 6.0
        - 6.0
        - 6.8
      * - detcmp
        - 3.6
        - 3.2
        - 4.0
        - 4.6
      * - det (each of three VREF points)
        - 0.9 to 1.6
        - 0.9 to 1.6
        - 0.9 to 1.7
        - 0.9 to 1.6
      * - model (every block bench from the cache)
        - under 0.1
        - under 0.1
        - under 0.1
        - under 0.1
      * - offset (30 samples and the nominal run)
        -
        - 1.3 to 2.4 each, 51 in all
        -
        -
      * - model_spread (30 samples)
        -
        - 3.2 to 5.1 each, 126 in all
        -
        -

   ``flow`` took 7.0 minutes, ``logic``, ``network`` and ``sizing`` seconds. Against run H, ``model_spread`` fell from 245 to 126 minutes and ``offset`` from 95 to 51, and ``model_agree`` and ``model_part`` together took 151 minutes where ``model_agree`` alone could not finish in 40 a corner. Its figures equal run E's to the digits of the datasheet's table, except the model's rows, which moved by at most 0.05 points of pad agreement and 0.01 dB (the datasheet's table gives them from run J).

   With det, cmp and rf_buf drawn and the floorplan's ladders, the CI run of the commit "README: drawn blocks, floorplan and configurations" (8 cores, this machine) took 41 minutes of wall time to the end of ``ribcoil.toml``'s faults, where it stopped on the ``tap_digits`` fault (its first slip drove the model's detector out of its bracket, a crash and no catch; the fault now draws 32 units for 42). Minutes a run, as the time between each run's deck and its log:

   .. list-table::
      :header-rows: 1

      * - Bench (drawn blocks)
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - cal
        - 13.7
        - 13.5
        - 13.7
        - 15.8
      * - pa_full
        - 8.5
        - 7.9
        - 8.4
        - 8.2
      * - model_agree
        - 8.3
        - 9.2
        - 9.3
        - 8.2
      * - model
        - 2.3
        - 2.4
        - 2.5
        - 2.3
      * - cell
        - 1.6
        - 1.9
        - 1.9
        - 1.7
      * - detcmp
        - 1.8
        - 1.8
        - 1.8
        - 1.7
      * - det (each of three VREF points)
        - 0.6
        - 0.6
        - 0.6
        - 0.6
      * - offset (30 samples)
        -
        - 32.9 in all
        -
        -
      * - model_spread (30 samples)
        -
        - 65.7 in all
        -
        -

   ``flow`` took 1.2 minutes, ``logic`` and ``network`` seconds, and the four analog configurations (DRC, LVS, extraction, their rows and faults) about two minutes each.

   From the CI run (``.ci/run`` on a clean clone, 8 cores, 10 min 12 s of wall time and 68 CPU minutes), as the time between each run's deck and its log. Each ngspice run has one thread.

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - cal
        - 7.0
        - 7.6
        - 7.2
        - 9.2
      * - pa_full
        - 4.0
        - 3.6
        - 3.7
        - 4.0
      * - cell
        - 1.6
        - 1.4
        - 1.3
        - 1.4
      * - detcmp
        - 0.5
        - 0.6
        - 0.5
        - 0.5
      * - det (three VREF points)
        - 0.6
        - 0.6
        - 0.6
        - 0.6
      * - offset (30 samples)
        -
        - 10.4
        -
        -
      * - unit (pa_cell.toml)
        - 0.03
        - 0.03
        - 0.03
        - 0.03

   ``network`` and ``sizing`` take seconds, the layout, DRC, LVS and extraction under 20 s, and the two planted faults 15 s between them. cal at ff_cold sets the wall time.

   The model's benches, the logic testbench and the flow came later and were timed in run B of the datasheet (``signoff sim`` with 8 jobs on 8 cores, same measure). That machine ran ``pa_full`` in 10.4 to 10.9 minutes against the 3.6 to 4.0 above, so its figures read about 2.7 times the CI machine's. The CI run of the commit "plots: one function draws both curves against code" on this machine took 43.6 minutes of wall time on 8 cores, against the 30 aimed at: cal took 21.3 to 28.1 minutes a corner, pa_full and model_agree 11 to 12.4 each, model_spread 55.6 minutes over its 30 samples and offset 25.6.

   .. list-table::
      :header-rows: 1

      * - Bench (run B)
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - model_agree (block benches and its own full-code transient)
        - 12.1
        - 11.8
        - 10.4
        - 10.6
      * - pa_full
        - 10.7
        - 10.4
        - 10.5
        - 10.9
      * - model
        - 1.5
        - 1.5
        - 1.5
        - 1.5
      * - model_spread (30 samples, each rerunning its switch, transfer and detector benches)
        -
        - 45 (1.5 a sample)
        -
        -
      * - logic (no corners)
        - 0.03
        -
        -
        -
      * - flow (no corners, two threads)
        - 1.9 wall, 2.3 CPU
        -
        -
        -
