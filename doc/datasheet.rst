ribcoil datasheet
=================

ribcoil is a self-calibrating 990 MHz differential class-D power amplifier macro for SKY130. It drives the primary coil of an inductive power link to a medical implant through an off-chip matching network. Fifteen unit cells each switch a pair of MIM unit capacitors (four 18.8 um squares, 2.85 pF) between the supply and ground, and the capacitors of each side sum at one pad, so the coil amplitude follows the number of enabled cells (a switched-capacitor PA). A disabled cell parks with its low-side switch on.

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
     - rising edge starts a calibration; low resets the logic and parks every cell
   * - VREF
     - in
     - calibration reference, 0.600 V ±1% at the pin, from the host's bandgap buffer. A 15 ohm poly resistor behind the pin damps the chip-to-board resonance.
   * - OUTP, OUTN
     - pad
     - switched-capacitor outputs to the matching network, two bond wires each
   * - DONE
     - out
     - high once calibration has finished, until EN falls
   * - CODE[3:0]
     - out
     - enabled cell count, 0 to 15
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

EN passes a two-stage synchroniser, after which each of the four trials takes seven CLK periods: the trial code is applied, the coil envelope settles for four periods, the detector is released (DET_RST low) and acquires for two, and CMP_CLK strobes the comparator for one. A trial is kept when the detected swing lies below the threshold. The final code is applied one period after the last strobe, and DONE rises 32 CLK rising edges after EN. Taking EN low clears every register at once and parks every cell.

Results
-------

Figures are by corner: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -20 C), with the kit's high resistor and capacitor corners at the slow corners and the low ones at the fast corner. Limits are the ribcoil specification's, or the project's own where marked. The source column says whether a figure comes from the whole circuit with the extracted unit cell in all fifteen places (the other blocks as schematics), from a schematic alone, or from the real-number model, whose parameters come from block benches at the same corner on the extracted cell.

The figures come from three runs, each of ``signoff/ribcoil.toml``:

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - A
     - ``signoff sim``, one bench at a time, of the commit "Weak delay devices widened for the drawn cell's loading" (the circuit of this release). The CI run of the later commit "extract: strobe figures take HOLD - REPL from the trials" printed the same figures.
   * - B
     - ``signoff sim`` of the commit "Merge branch 'model'": ``model``, ``model_agree``, ``pa_full`` and ``logic`` at the four corners, and ``model_spread`` with its 30 samples at ss_cold
   * - C
     - ``signoff sim`` of ``flow`` at the commit "flow: each run works in its own folder under SIGNOFF_DIR"

.. list-table::
   :header-rows: 1
   :widths: 30 13 9 9 9 9 21

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source, run
   * - Coil power at full code (dBm)
     - ≥ 17 at tt, ≥ 15
     - 17.22
     - 15.80
     - 15.90
     - 18.25
     - ``pa_full``, extracted cell, B
   * - Efficiency at full code (%)
     - ≥ 35
     - 40.9
     - 39.2
     - 38.8
     - 41.4
     - ``pa_full``, extracted cell, B
   * - Supply power at full code (mW)
     - ≤ 200 at tt
     - 128.9
     - 96.9
     - 100.1
     - 161.6
     - ``pa_full``, extracted cell, B
   * - Lowest node at full code (V)
     - ≥ -0.5
     - -0.28
     - -0.17
     - -0.16
     - -0.39
     - ``pa_full``, extracted cell, B
   * - Highest node above the supply (V)
     - ≤ 0.5
     - 0.25
     - 0.19
     - 0.11
     - 0.40
     - ``pa_full``, extracted cell, B
   * - Tank capacitor peak at full code (V)
     - 14 to 16 at tt
     - 14.54
     - 12.34
     - 12.48
     - 16.37
     - ``pa_full``, extracted cell, B
   * - Third harmonic at the coil (dBc, stretch)
     - ≤ -30 at tt
     - -49.0
     - -52.8
     - -51.1
     - -48.2
     - ``pa_full``, extracted cell, B
   * - Calibrated coil power (dBm)
     - 12.5 to 15.5
     - 14.53
     - 14.07
     - 14.75
     - 13.81
     - ``cal``, extracted cell, logic in ``d_cosim``, A
   * - Calibrated code
     -
     - 11
     - 12
     - 13
     - 9
     - ``cal``, A
   * - Enable to DONE (ns)
     - ≤ 400
     - 312.7
     - 312.7
     - 312.7
     - 312.7
     - ``cal``, A
   * - Network load error at 990 MHz (%)
     - ≤ 5
     - 3.00
     - 3.84
     - 3.81
     - 3.81
     - ``network``, schematic, A
   * - Detector and comparator offset, worst of 30 samples (mV)
     - ≤ 7
     -
     - 5.16
     -
     -
     - ``offset``, schematic, A
   * - Model coil power at full code (dBm)
     -
     - 17.23
     - 15.80
     - 15.91
     - 18.26
     - ``model``, model, B
   * - Model against transistors, full-code coil power (dB)
     - ≤ 0.5
     - 0.008
     - 0.001
     - 0.011
     - 0.012
     - ``model_agree``, model and extracted cell, B
   * - Model against transistors, full-code pad swing (%)
     - ≤ 5 (project)
     - 1.8
     - 2.0
     - 4.6
     - 2.0
     - ``model_agree``, model and extracted cell, B
   * - Smallest step between codes (dB)
     - ≥ 0.01
     - 0.599
     - 0.599
     - 0.599
     - 0.599
     - ``model``, model, B
   * - Model calibrated coil power, no mismatch (dBm)
     - 12.5 to 15.5 (project)
     - 14.53
     - 14.56
     - 14.66
     - 13.83
     - ``model``, model, B
   * - Model calibrated coil power over 30 mismatch samples (dBm)
     - 12.5 to 15.5
     -
     - 14.47 to 15.13
     -
     -
     - ``model_spread``, model, B

The sizing rows hold at tt (run A): R_p is 52.52 ohm, the closed-form W_opt lies within 1e-6% of the numeric minimum, and the simulated switch pair resistance within 0.002% of a/W. The drawn cell is 85 by 72 um and passes DRC and LVS in the CI run.

Calibration
-----------

The loop is kept where the detected pad swing lies below the detector's threshold, so the calibrated power is the highest code whose swing stays under the trip point. The model carries the pad wave as the whole circuit makes it: the switch node's harmonics, simulated on one cell into its fifteenth share of the supply and RF packages, the on-chip decoupling and the board, pass through the network's AC transfer to the pad, and the detector's threshold is measured on that synthesised wave. It calibrates with the logic itself at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``cal``, transistors (code, dBm), run A
     - ``model`` (code, dBm), run B
     - ``cal`` trip point (dBm), run A
   * - tt
     - 11, 14.53
     - 11, 14.53
     - 14.53
   * - ss_cold
     - 12, 14.07
     - 13, 14.56
     - 14.60
   * - ss_hot
     - 13, 14.75
     - 13, 14.66
     - 14.75
   * - ff_cold
     - 9, 13.81
     - 9, 13.83
     - 14.53

The model scales the coil amplitude as exactly n/15 of its full-code value. The transistors' calibrated codes stand above that scaling at the slow corners: code 12 at ss_cold gives 14.07 dBm on the transistors against 13.86 dBm in the model, and code 13 at ss_hot 14.75 against 14.66 dBm, while tt and ff_cold agree within 0.02 dB. At ss_cold the transistors' trip point (14.60 dBm) lies 0.04 dB above the model's code 13, so the model keeps that code where the transistors refuse it. Over the 30 mismatch samples at ss_cold the model calibrates to code 13 or 14, between 14.47 and 15.13 dBm, with σ 0.14 dB.

Crossings and VREF limits
-------------------------

The crossings of the specification's ranges were run once outside CI (``make crossings``) on the extracted cell, with ``det``, ``detcmp`` and ``network`` as schematics. Every row held at every crossing.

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
     - ``logic``, B
   * - Unknown outputs, both testbenches
     - 0
     - ``logic``, B
   * - Route violations
     - 0
     - ``flow``, C
   * - Worst setup slack, slow and fast (ns)
     - 3.92
     - ``flow``, C
   * - Worst hold slack, slow and fast (ns)
     - 0.12
     - ``flow``, C
   * - Standard cells
     - 185, 1695 um²
     - ``flow``, C
   * - Die
     - 70 by 70 um
     - ``flow``, C

Unmet
-----

Every binding row of the ribcoil specification is met. The efficiency stretch row (45% at tt after extraction) is not reached, with 40.9% at tt (run B). The switches are 2.6 times W_opt, which trades the typical coil margin (0.22 dB) against efficiency at the slow corners. The third-harmonic stretch row is met.

The model is linear in the count of enabled cells, so its smallest step is 20 log(15/14) = 0.599 dB at every corner, and that row checks the model's construction rather than the transistors' steps.

Curves
------

The curves are drawn by ``doc/plots.py`` (``make plots``) from runs B: the model's sweep of the 16 codes at each corner, with the transistors' full-code figures as circles, and the calibrated power of the 30 mismatch samples.

.. image:: img/coil_vs_code.png

.. image:: img/efficiency_vs_code.png

.. image:: img/spread.png

The drawn unit cell, redrawn by ``make picture`` from the layout script:

.. image:: img/pa_cell.png
