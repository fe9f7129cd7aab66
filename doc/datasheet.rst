ribcoil datasheet
=================

ribcoil is a self-calibrating 990 MHz differential class-D power amplifier macro for SKY130. It drives the primary coil of an inductive power link to a medical implant through an off-chip matching network. Fifteen unit cells each switch a pair of MIM unit capacitors (four 18.8 um squares, 2.85 pF) between the supply and ground, and the capacitors of each side sum at one pad, so the coil amplitude follows the number of enabled cells (a switched-capacitor PA). A disabled cell parks with both low-side switches on and a link transistor joining its two switch nodes, so that the edge current that the running cells drive through its units returns through the other side's unit rather than forward-biasing the switch junctions.

At every rising edge of EN a 4-bit successive-approximation search picks the number of enabled cells that puts 14 dBm into the coil. A capacitive divider on OUTP feeds a PMOS source-follower peak detector, a replica follower on VREF cancels its gate-source voltage, and a preamplified StrongARM comparator decides each trial. The search is logic in SystemVerilog (``ribcoil_cal``), clocked at 100 MHz.

::

   CKP/CKN ──► rf_buf ──► pa_cell x15 ──► OUTP/OUTN ──► bond wires ──► matching network ──► coil
                              ▲                │                        tank C, L-section    9.3 nH, 1.8 ohm
                              │ therm[14:0]    │ divider
   CLK, EN ──► ribcoil_cal ───┘  cmp ◄── cmp ◄── det ◄── VREF
                   └──► DONE, CODE[3:0]

The off-chip network, the coil, the package and the host's drivers are bench models and are not part of the IP.

Layout
------

The unit cell, the carrier buffer, the detector and the comparator are drawn in Magic by one script each in ``layout/`` and built by ``make layout``. The pads with their ESD clamps and bias resistors (``rf_pad``) and the decoupling (``decap``) are schematics, so every whole-circuit figure comes from the four extractions with those two blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Matching as drawn
   * - pa_cell
     - 85.8 x 71.5
     - two half-bridges mirrored about the cell's axis, unit MIMs as four 18.8 um squares in identical surroundings, weak delay devices as single fingers
   * - rf_buf
     - 27.2 x 18.0
     - the two paths mirrored, the cross-coupled pair on the axis, the bus drivers at the edge that meets the clock buses
   * - det
     - 313.5 x 64.4
     - followers as halves in their own wells (dummy, replica, peak, peak, replica, dummy), bias mirror of 12 interleaved 6/6 unit fingers with end dummies, divider MIMs mirrored about a short divider node, threshold tap of 88 interleaved 4.775 um units (46 over 42) with end dummies
   * - cmp
     - 39.2 x 87.8
     - input pair in common centroid between dummies, cascodes, loads and latch mirrored, channel tracks in mirrored order so that outn and outp carry equal wiring

The fifteen cells stand in one row of 1287.6 um at the drawn 85.84 um pitch. rf_buf, the pads and the supply pins sit at the row's centre, the summing buses run above the row with det and cmp beside OUTP's strap, and the clock buses, the VSS and VDDPA rails and the decoupling lie below it. The macro measures 1287.6 x 851.3 um (1.10 mm²), drawn by ``make floorplan`` (``layout/floorplan.py``) from the built blocks and the logic's die from the flow.

.. image:: img/floorplan.png

The level above (``ip/ribcoil.spice``) writes every bus along the row as a ladder of one R and C section a cell, with sheet resistances and wire capacitances from the kit's Magic technology file.

.. list-table::
   :header-rows: 1

   * - Bus
     - Metal, width
     - R a section (ohm)
     - C a section (fF)
   * - summing, each side
     - metal4 and metal5, 30 um
     - 0.0513
     - 28
   * - CKP, CKN, fed from the centre
     - metal4, 3 um
     - 1.345
     - 8.47
   * - VDDPA
     - metal5, 60 um
     - 0.0415
     - 39.2
   * - VSS
     - metal4, 100 um
     - 0.0403
     -

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Type
     - Function
   * - CKP, CKN
     - in
     - 990 MHz differential carrier, rail to rail
   * - CLK
     - in
     - 100 MHz calibration clock
   * - EN
     - in
     - rising edge starts a calibration, or a manual ramp when MAN is high; low resets the logic and parks every cell
   * - MAN
     - in
     - sampled as EN rises: high skips the search and ramps the array to CODE_IN
   * - CODE_IN[3:0]
     - in
     - the code applied in manual mode; a change after DONE ramps to the new code
   * - TRIM[2:0]
     - in
     - two's complement, -4 to +3: the applied code is the calibrated code times 10^(TRIM/20), rounded and held to 0..15 (ignored in manual mode)
   * - VREF
     - in
     - calibration reference, 0.600 V ±1% at the pin, from the host's bandgap buffer. A 15 ohm poly resistor behind the pin damps the chip-to-board resonance.
   * - OUTP, OUTN
     - pad
     - switched-capacitor outputs to the matching network, two bond wires each
   * - DONE
     - out
     - high once the calibration or a ramp has finished, low while a ramp runs, low after EN falls
   * - CODE[3:0]
     - out
     - enabled cell count after TRIM, 0 to 15
   * - LOW
     - out
     - high with DONE when the search kept every trial, until EN falls
   * - VDDPA
     - supply
     - switch supply
   * - VDD
     - supply
     - drivers, sense blocks and logic, at the same voltage as VDDPA
   * - VSS
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD, VDDPA
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Carrier frequency
     -
     - 990
     -
     - MHz
   * - CLK frequency
     -
     - 100
     -
     - MHz
   * - VREF at the pin
     - 0.594
     - 0.600
     - 0.606
     - V
   * - Differential load at the switch nodes, 990 MHz
     - 38
     - 40
     - 42
     - ohm

EN must stay low until the supplies, VREF, CLK and the carrier are valid. Without the carrier the pads do not swing, every trial reads below the threshold and the search ends at code 15 with DONE high. The code is then held, so EN must be taken low and high again once the carrier runs, and after any loss of the carrier.

Calibration sequence
--------------------

EN passes a two-stage synchroniser, after which each of the four trials takes seven CLK periods: the trial code is applied, the coil envelope settles for four periods, the detector is released (DET_RST low) and acquires for two, and CMP_CLK strobes the comparator for one. A trial is kept when the detected swing lies below the threshold. The final code is applied one period after the last strobe, and with TRIM at 0 DONE rises 32 CLK rising edges after EN. Taking EN low clears every register at once and parks every cell.

Modes and trim
--------------

MAN, CODE_IN and TRIM pass two flops each, and a new CODE_IN or TRIM is taken once two successive synchronised samples agree, so a one-clock glitch or a skew between bits is never applied. The pins must be steady from one CLK period before EN rises until three periods after it, because their first sample is taken without the agreement, together with MAN.

Every code change that MAN, CODE_IN or TRIM makes is a ramp of one cell each 10 CLK periods. A jump of many cells would lift both pads' common mode by the cells' share of the switch-node mean (about 0.8 V from parked cells to code 15 at tt), and the pad bias takes about 66 ns to pull it back, so a ramp keeps the pads within the node row. The search keeps its own steps.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Timing in CLK rising edges after EN
   * - Search, TRIM 0
     - trials applied at edges 3, 10, 17 and 24, final code at 31, DONE at 32
   * - Search, TRIM not 0
     - final code at 31, then one cell toward the trimmed code at 41, 51 and so on, DONE one edge after the last step (32 + 10 n for n steps)
   * - MAN high
     - MAN sampled at edge 3, one cell at 13, 23 and so on up to CODE_IN, DONE one edge after the last step (4 + 10 n), no strobe, DET_RST high throughout
   * - TRIM or CODE_IN changed after DONE
     - taken 5 edges after the pin moves, when DONE falls and the first step is made; the next steps follow every 10 edges and DONE rises one edge after the last. A change during a ramp retargets it, and a TRIM change during the search is taken at its end
   * - LOW
     - rises with DONE after a search that kept every trial, held until EN falls, always low in manual mode

The trim table holds round(code x 10^(TRIM/20)) with halves rounded up and the result held at 15. Because it scales the calibrated code rather than adding codes, a trim step moves the coil power by about 1 dB around the point that the calibration has corrected for process, supply and temperature.

.. list-table::
   :header-rows: 1

   * - TRIM
     - code 9
     - 10
     - 11
     - 12
     - 13
   * - -4
     - 6
     - 6
     - 7
     - 8
     - 8
   * - -3
     - 6
     - 7
     - 8
     - 8
     - 9
   * - -2
     - 7
     - 8
     - 9
     - 10
     - 10
   * - -1
     - 8
     - 9
     - 10
     - 11
     - 12
   * - 0
     - 9
     - 10
     - 11
     - 12
     - 13
   * - +1
     - 10
     - 11
     - 12
     - 13
     - 15
   * - +2
     - 11
     - 13
     - 14
     - 15
     - 15
   * - +3
     - 13
     - 14
     - 15
     - 15
     - 15

The columns are the calibrated codes where the IP runs (``rtl/ribcoil_cal.sv`` holds all sixteen). LOW flags a search that kept every trial, so the pad stayed under the threshold even at code 15: no carrier, or a supply under about 1.3 to 1.4 V. An open network is not flagged, because its pads still swing and the search ends at a normal-looking code.

Results
-------

Figures are by corner: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -20 C), with the kit's high resistor and capacitor corners at the slow corners and the low ones at the fast corner. Limits are the ribcoil specification's, or the project's own where marked. Every figure comes from run D, the CI run (``.ci/run`` on a clean clone) of the commit "README: drawn blocks, floorplan and configurations". "Extracted" means the whole circuit or the block bench with pa_cell, rf_buf, det and cmp extracted and rf_pad and decap as schematics (signoff's own table marks those rows as schematic for that reason). The model takes its parameters from block benches on the same netlists at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 13 9 9 9 9 21

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
   * - Coil power at full code (dBm)
     - ≥ 17 at tt, ≥ 15
     - 17.14
     - 15.72
     - 15.81
     - 18.16
     - ``pa_full``, extracted
   * - Efficiency at full code (%)
     - ≥ 35
     - 40.1
     - 38.7
     - 38.2
     - 40.5
     - ``pa_full``, extracted
   * - Supply power at full code (mW)
     - ≤ 200 at tt
     - 128.9
     - 96.5
     - 99.8
     - 161.9
     - ``pa_full``, extracted
   * - Lowest node at full code (V)
     - ≥ -0.5
     - -0.29
     - -0.19
     - -0.17
     - -0.41
     - ``pa_full``, extracted
   * - Highest node above the supply (V)
     - ≤ 0.5
     - 0.28
     - 0.21
     - 0.14
     - 0.42
     - ``pa_full``, extracted
   * - Tank capacitor peak at full code (V)
     - 14 to 16 at tt
     - 14.40
     - 12.23
     - 12.36
     - 16.21
     - ``pa_full``, extracted
   * - Third harmonic at the coil (dBc, stretch)
     - ≤ -30 at tt
     - -49.0
     - -52.7
     - -51.2
     - -48.2
     - ``pa_full``, extracted
   * - Switch-node edge spread over the array (ps)
     - ≤ 5 (project)
     - 0.19
     - 0.27
     - 0.09
     - 0.24
     - ``pa_full``, extracted
   * - Calibrated coil power (dBm)
     - 12.5 to 15.5
     - 14.43
     - 14.66
     - 14.64
     - 14.64
     - ``cal``, extracted, logic in ``d_cosim``
   * - Calibrated code
     - 
     - 11
     - 13
     - 13
     - 10
     - ``cal``
   * - Trip point read as coil power (dBm)
     - 
     - 14.72
     - 14.90
     - 15.02
     - 14.72
     - ``cal``
   * - Enable to DONE (ns)
     - ≤ 400
     - 312.7
     - 312.7
     - 312.7
     - 312.7
     - ``cal``
   * - Lowest pad voltage over the calibration (V)
     - ≥ -0.5 (project)
     - -0.00
     - -0.11
     - -0.11
     - -0.09
     - ``cal``
   * - Highest pad voltage above the supply over the calibration (V)
     - ≤ 0.5 (project)
     - 0.47
     - 0.44
     - 0.44
     - 0.46
     - ``cal``
   * - Network load error at 990 MHz (%)
     - ≤ 5
     - 3.00
     - 3.84
     - 3.81
     - 3.81
     - ``network``, schematic network
   * - Detector and comparator offset, worst of 30 samples (mV)
     - ≤ 7
     - 
     - -4.84
     - 
     - 
     - ``offset``, extracted
   * - Model coil power at full code (dBm)
     - 
     - 17.15
     - 15.74
     - 15.84
     - 18.18
     - ``model``, model
   * - Model against transistors, full-code coil power (dB)
     - ≤ 0.5
     - 0.013
     - 0.013
     - 0.027
     - 0.013
     - ``model_agree``, model and extracted
   * - Model against transistors, full-code pad swing (%)
     - ≤ 5 (project)
     - 2.8
     - 2.4
     - 3.8
     - 0.7
     - ``model_agree``, model and extracted
   * - Smallest step between codes (dB)
     - ≥ 0.01
     - 0.599
     - 0.599
     - 0.599
     - 0.599
     - ``model``, model
   * - Model calibrated coil power, no mismatch (dBm), code
     - 12.5 to 15.5 (project)
     - 14.46, 11
     - 15.14, 14
     - 14.60, 13
     - 14.66, 10
     - ``model``, model
   * - Model calibrated coil power over 30 mismatch samples (dBm)
     - 12.5 to 15.5
     - 
     - 14.52 to 15.22
     - 
     - 
     - ``model_spread``, model

The sizing rows hold at tt (run D): R_p is 52.52 ohm, the closed-form W_opt lies within 1e-6% of the numeric minimum, and the simulated switch pair resistance within 0.002% of a/W. Each drawn block passes DRC and LVS and its own row in its configuration of kind analog in run D (``pa_cell.toml``, ``rf_buf.toml``, ``det.toml``, ``cmp.toml``).

Calibration
-----------

The loop is kept where the detected pad swing lies below the detector's threshold, so the calibrated power is the highest code whose swing stays under the trip point. The model carries the pad wave as the whole circuit makes it: the switch node's harmonics, simulated on one cell into its fifteenth share of the supply and RF packages, the on-chip decoupling and the board, pass through the network's AC transfer to the pad, and the detector's threshold is measured on that synthesised wave. It calibrates with the logic itself at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``cal``, transistors (code, dBm)
     - ``model`` (code, dBm)
     - ``cal`` trip point (dBm)
   * - tt
     - 11, 14.43
     - 11, 14.46
     - 14.72
   * - ss_cold
     - 13, 14.66
     - 14, 15.14
     - 14.90
   * - ss_hot
     - 13, 14.64
     - 13, 14.60
     - 15.02
   * - ff_cold
     - 10, 14.64
     - 10, 14.66
     - 14.72

All figures are from run D. The trip point read as coil power spans 0.30 dB over the four corners, against the 0.5 dB that the calibration budget holds for it. With det and cmp extracted it lies 0.19 to 0.27 dB higher than on their schematics, while the ``det`` bench's threshold was set back to its design value (0.751 V at tt against 0.744 V, inside half a tap segment), so the loop reads the drawn detector slightly differently from the block bench's square wave.

The model scales the coil amplitude as exactly n/15 of its full-code value. At part codes the transistors' pad wave stands above n/15 of their full-code wave, so at ss_cold their detector reaches its threshold one code earlier than the model's: the model keeps code 14 (15.14 dBm), the transistors refuse it at a trip point of 14.90 dBm and stop at 13. At the other corners the model's code equals ``cal``'s. Over the 30 mismatch samples at ss_cold the model calibrates to code 13 (3 samples) or 14 (27), between 14.52 and 15.22 dBm.

Crossings and VREF limits
-------------------------

The crossings of the specification's ranges were run once outside CI (``make crossings``) on the extracted cell before det, cmp and rf_buf were drawn and before the floorplan's wire loads, with ``det``, ``detcmp`` and ``network`` as schematics. Every row held at every crossing. They were not run again on the drawn blocks. ``cal`` with six mismatch samples at ff, 1.62 V and -20 C with low passives, which ``make crossings`` now runs, was recorded before the blocks were drawn (design notes, "Transient stopped at a clock corner").

.. list-table::
   :header-rows: 1

   * - Crossing
     - Coil, full code (dBm)
     - Efficiency (%)
     - Lowest, highest node (V)
     - Calibrated (dBm, code)
     - Trip point (dBm)
   * - ff, 1.62 V, 85 C, low passives
     - 16.27
     - 39.7
     - -0.29, +0.25
     - 14.33, 12
     - 14.70
   * - ss, 1.62 V, 85 C, low passives
     - 15.90
     - 38.5
     - -0.19, +0.14
     - 14.80, 13
     - 14.82
   * - ff, 1.98 V, -20 C, high passives
     - 18.24
     - 41.6
     - -0.34, +0.34
     - 13.74, 9
     - 14.36

The smallest break-before-make dead time over the corners and the sf and fs crossings is 3.3 ps, on the rising edge at ff_cold. With VREF at its limits, ``cal`` at tt ended at code 10 and 13.68 dBm (0.594 V) and at code 11 and 14.53 dBm (0.606 V), and ``det`` puts its threshold between 0.710 and 0.791 V over the corners and crossings at both limits.

Calibration logic
-----------------

The search runs in ``ribcoil_cal`` (``rtl/ribcoil_cal.sv``). In the whole-circuit benches it acts through ``d_cosim``, built by Verilator from the same source.

Its testbench (``rtl/tb/ribcoil_cal_tb.sv``, bench ``logic``) drives the logic against the real-number model in Icarus. It runs 261 calibrations: supplies of 1.62 to 1.98 V, eleven loop gains, comparator offsets of -30, 0 and +25 mV at the design threshold, thresholds halfway between every pair of neighbouring codes, EN dropped at fourteen points of a search, and the no-carrier case with its recovery after an EN cycle. Each calibration is checked for its code, the thermometer enables, DONE at the 32nd edge, every trial's edges, a strobe that starts 20 ns after release and never falls inside the detector's reset, and a code that stays put after DONE. Where a threshold lies within 10 mV of a settled swing, the common-mode step's residual decides the trial, so those 23 cases run with the step switched off. The reset testbench (``rtl/tb/ribcoil_cal_reset_tb.sv``) starts from an unknown EN and runs 26 calibrations against a comparator stand-in. Both fail on any unknown output.

The logic is taken through the kit's stock OpenROAD flow on the sky130hd cells (``flow/run.sh``), with a 10 ns clock, both Liberty corners loaded together and a 5% derate on every delay. The slow view is ss at 100 C and 1.60 V and the fast view ff at -40 C and 1.95 V, the kit's nearest to the specification's supply limits.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Run
   * - Testbench failures
     - 0
     - ``logic``, D
   * - Unknown outputs, both testbenches
     - 0
     - ``logic``, D
   * - Route violations
     - 0
     - ``flow``, D
   * - Worst setup slack, slow and fast (ns)
     - 3.92
     - ``flow``, D
   * - Worst hold slack, slow and fast (ns)
     - 0.12
     - ``flow``, D
   * - Standard cells
     - 185, 1695 um²
     - ``flow``, C
   * - Die
     - 70 by 70 um
     - ``flow``, C

Unmet
-----

Every binding row of the ribcoil specification is met in run D. The efficiency stretch row (45% at tt after extraction) is not reached, with 40.1% at tt. The switches are 2.6 times W_opt, which trades the typical coil margin (0.14 dB with the floorplan's wire loads) against efficiency at the slow corners. The third-harmonic stretch row is met.

One project row is not met. With det and cmp extracted, the detector and comparator chain decides high at -1 mV of overdrive at ss_hot (``cmp_decision_neg``), because its offset without mismatch is -1.06 mV there, against +0.31, -0.19 and +0.94 mV at tt, ss_cold and ff_cold. The offset follows the hold node's drift at the strobe against the preamplifier's lag, which move in opposite directions over the corners, and it stands in ``signoff/pending`` with the three attempts in the design notes. At the detector's gain of about 0.28 mV of HOLD - REPL per mV of pad swing, 1 mV of chain offset moves the threshold by about 0.04 dB, which the trip point's spread in ``cal`` already contains.

The model is linear in the count of enabled cells, so its smallest step is 20 log(15/14) = 0.599 dB at every corner, and that row checks the model's construction rather than the transistors' steps.

Curves
------

The curves are drawn by ``doc/plots.py`` (``make plots``) from run B, of the circuit before det, cmp and rf_buf were drawn, and were not redrawn from run D: the model's sweep of the 16 codes at each corner, with the transistors' full-code figures as circles, and the calibrated power of the 30 mismatch samples.

.. image:: img/coil_vs_code.png

.. image:: img/efficiency_vs_code.png

.. image:: img/spread.png

The drawn unit cell, redrawn by ``make picture`` from the layout script:

.. image:: img/pa_cell.png
