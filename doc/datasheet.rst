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

The fifteen cells stand in one row of 1287.6 um at the drawn 85.84 um pitch. rf_buf, the pads and the supply pins sit at the row's centre, the summing buses run above the row with det and cmp beside OUTP's strap, and the clock buses, the VSS and VDDPA rails and the decoupling lie below it. The macro measures 1287.6 x 853.5 um (1.10 mm²), drawn by ``make floorplan`` (``layout/floorplan.py``) from the built blocks and the logic's die from the flow.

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

EN must stay low until the supplies, VREF, CLK and the carrier are valid. Without the carrier the pads do not swing, every trial reads below the threshold and the search ends at code 15 with DONE high. EN must then be taken low before the carrier starts, and raised again once it runs. After a loss of the carrier, EN must be low before the carrier returns, because a carrier that starts with cells enabled takes the pads outside the specification's node row.

Calibration sequence
--------------------

EN passes a two-stage synchroniser, after which each of the four trials takes seven CLK periods: the trial code is applied, the coil envelope settles for four periods, the detector is released (DET_RST low) and acquires for two, and CMP_CLK strobes the comparator for one. A trial is kept when the detected swing lies below the threshold. The final code is applied one period after the last strobe, and with TRIM at 0 DONE rises 32 CLK rising edges after EN. Taking EN low clears every register at once and parks every cell. The search runs only at EN's rising edge and the code is then held, so the coil power follows VDDPA as its square, and EN must be taken low and high again after the supply moves.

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

Figures are by corner: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -20 C), with the kit's high resistor and capacitor corners at the slow corners and the low ones at the fast corner. Limits are the ribcoil specification's, or the project's own where marked. Every figure comes from run E, the CI run (``.ci/run`` on a clean clone) of the commit "Park link's fourth gate kept: design notes with the four gates, the junction's charge and the link's cost", except the rows of ``model``, ``model_agree``, ``model_part`` and ``model_spread``, which come from run J, the CI run of the commit "CI on the slower machine", after the model's block benches and its detector search changed (design notes, "CI outran its time on a slower machine"). Run J printed every other row of this table as run E did, to the digits shown here. "Extracted" means the whole circuit or the block bench with pa_cell, rf_buf, det and cmp extracted and rf_pad and decap as schematics (signoff's own table marks those rows as schematic for that reason). The model takes its parameters from block benches on the same netlists at each corner.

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
     - 17.16
     - 15.89
     - 15.93
     - 18.17
     - ``pa_full``, extracted
   * - Efficiency at full code (%)
     - ≥ 35
     - 37.96
     - 38.04
     - 37.13
     - 37.97
     - ``pa_full``, extracted
   * - Supply power at full code, VDDPA + VDD (mW)
     - ≤ 200 at tt
     - 72.8 + 64.2 = 137.0
     - 53.6 + 48.6 = 102.1
     - 54.6 + 50.8 = 105.5
     - 93.6 + 79.3 = 172.9
     - ``pa_full``, extracted
   * - Lowest node at full code (V)
     - ≥ -0.5
     - -0.37
     - -0.23
     - -0.26
     - -0.42
     - ``pa_full``, extracted
   * - Highest node above the supply at full code (V)
     - ≤ 0.5
     - 0.34
     - 0.30
     - 0.29
     - 0.42
     - ``pa_full``, extracted
   * - Tank capacitor peak at full code (V)
     - 14 to 16 at tt
     - 14.43
     - 12.48
     - 12.53
     - 16.22
     - ``pa_full``, extracted
   * - Third harmonic at the coil (dBc, stretch)
     - ≤ -30 at tt
     - -48.8
     - -51.0
     - -50.3
     - -48.2
     - ``pa_full``, extracted
   * - Switch-node edge spread over the array (ps)
     - ≤ 5 (project)
     - 0.28
     - 0.27
     - 0.10
     - 0.33
     - ``pa_full``, extracted
   * - Rising and falling dead time (ps)
     - ≥ 1 (project)
     - 16.7, 19.0
     - 41.5, 72.0
     - 42.3, 46.4
     - 1.30, 10.9
     - ``cell``, extracted
   * - Calibrated coil power (dBm)
     - 12.5 to 15.5
     - 14.49
     - 14.67
     - 14.72
     - 14.68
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
     - 14.86
     - 15.00
     - 15.13
     - 14.80
     - ``cal``
   * - Enable to DONE (ns)
     - ≤ 400
     - 312.7
     - 312.7
     - 312.7
     - 312.7
     - ``cal``
   * - Supply power at the calibrated code, VDDPA + VDD (mW)
     - 
     - 99.9 + 47.9 = 147.7
     - 68.6 + 42.3 = 110.9
     - 70.8 + 44.3 = 115.1
     - 117.6 + 54.3 = 171.8
     - ``cal``, last 20 periods
   * - Efficiency at the calibrated code (%)
     - 
     - 19.0
     - 26.5
     - 25.8
     - 17.1
     - ``cal``, last 20 periods
   * - Lowest pad voltage over the calibration (V)
     - ≥ -0.5 (project)
     - 0.14
     - -0.03
     - -0.04
     - 0.01
     - ``cal``
   * - Highest pad voltage above the supply over the calibration (V)
     - ≤ 0.5 (project)
     - 0.46
     - 0.45
     - 0.46
     - 0.49
     - ``cal``
   * - Lowest and highest node at the calibrated code, parked cells included (V)
     - ≥ -0.5, ≤ 0.5 (project)
     - -0.26, 0.23
     - -0.28, 0.28
     - -0.37, 0.29
     - -0.17, 0.15
     - ``cal``, last 20 periods
   * - Pads, lowest and highest above the supply, code 14 to 15 (V)
     - ≥ -0.5, ≤ 0.5 (project)
     - -0.35, 0.38
     - -0.24, 0.28
     - -0.25, 0.26
     - -0.40, 0.47
     - ``step``, extracted
   * - Nodes, lowest and highest above the supply, code 14 to 15 (V)
     - ≥ -0.5, ≤ 0.5 (project)
     - -0.39, 0.39
     - -0.43, 0.35
     - -0.39, 0.34
     - -0.40, 0.48
     - ``step``, extracted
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
     - -4.84 (range -4.84 to +3.52)
     - 
     - 
     - ``offset``, extracted
   * - Chain offset without mismatch (mV), decisions at ±1 mV
     - within 1 (project)
     - +0.31
     - -0.19
     - -1.06, missed
     - +0.94
     - ``detcmp``, extracted
   * - Model coil power at full code (dBm)
     - 
     - 17.17
     - 15.91
     - 15.95
     - 18.19
     - ``model``, model
   * - Model against transistors, full-code coil power (dB)
     - ≤ 0.5
     - 0.015
     - 0.016
     - 0.023
     - 0.013
     - ``model_agree``, model and extracted
   * - Model against transistors, full-code pad swing (%)
     - ≤ 5 (project)
     - 3.58
     - 1.94
     - 3.19
     - 1.42
     - ``model_agree``, model and extracted
   * - Model against transistors, code-12 coil power (dB)
     - ≤ 0.2 (project)
     - 0.034
     - 0.081
     - 0.085
     - 0.011
     - ``model_part``, model and extracted
   * - Model against transistors, code-12 pad swing (%)
     - ≤ 2.5 (project)
     - 2.90, missed
     - 1.84
     - 2.31
     - 2.96, missed
     - ``model_part``, model and extracted
   * - Smallest step between codes (dB)
     - ≥ 0.01
     - 0.572
     - 0.593
     - 0.582
     - 0.579
     - ``model``, model
   * - Model calibrated coil power, no mismatch (dBm), code
     - 12.5 to 15.5 (project)
     - 14.59, 11
     - 14.68, 13
     - 14.74, 13
     - 14.76, 10
     - ``model``, model
   * - Model calibrated coil power over 30 mismatch samples (dBm)
     - 12.5 to 15.5
     - 
     - 14.63 to 14.69
     - 
     - 
     - ``model_spread``, model

The sizing rows hold at tt (run E): R_p is 52.52 ohm, the closed-form W_opt lies within 1e-6% of the numeric minimum, and the simulated switch pair resistance within 0.002% of a/W. Each drawn block passes DRC and LVS and its own row in its configuration of kind analog in run E (``pa_cell.toml``, ``rf_buf.toml``, ``det.toml``, ``cmp.toml``).

Operation at the calibrated code
--------------------------------

The IP runs at its calibrated code, 10 to 13 over the corners, not at full code. There the array's charge sharing costs most of the efficiency: a running unit drives its charge into the parked units on every edge, which costs n/15 (1 - n/15) of the array's C V² f a side, so the efficiency at the calibrated code is 17 to 26% against 37 to 38% at full code (table above, run E), and at tt the supply power at code 11 (147.7 mW) stands above that at full code (137.0 mW). The slow corners calibrate to code 13 and keep more of their efficiency, and ff_cold, at code 10, the least. The curves below are the model's sweep of the 16 codes at each corner (run E), with the transistors' figures at code 12 (``model_part``), at the calibrated code (``cal``) and at full code (``pa_full``) as circles.

.. image:: img/coil_vs_code.png

.. image:: img/supply_vs_code.png

.. image:: img/efficiency_vs_code.png

TRIM moves the coil power by about 1 dB a step around the calibrated point at every corner, as the model's sweep gives it through the trim table. At TRIM +1 to +3 the slow corners reach code 15 and hold there.

.. image:: img/coil_vs_trim.png

Calibration
-----------

The loop is kept where the detected pad swing lies below the detector's threshold, so the calibrated power is the highest code whose swing stays under the trip point. The model carries the pad wave as the whole circuit makes it: the switch node's harmonics, simulated on one cell into its fifteenth share of the supply and RF packages, the on-chip decoupling and the board, pass through the network's AC transfer to the pad, and the detector's threshold is measured on that synthesised wave. At part codes a bench of four enabled cells and one parked cell in a third of the board gives the departure of the pad wave and the coil current from n/15 of their full-code values, which the model carries as n/15 (1 - n/15), and the detector's threshold on the code-12 wave beside the full-code one. It calibrates with the logic itself at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``cal``, transistors (code, dBm)
     - ``model`` (code, dBm)
     - ``cal`` trip point (dBm)
   * - tt
     - 11, 14.49
     - 11, 14.59
     - 14.86
   * - ss_cold
     - 13, 14.67
     - 13, 14.68
     - 15.00
   * - ss_hot
     - 13, 14.72
     - 13, 14.74
     - 15.13
   * - ff_cold
     - 10, 14.68
     - 10, 14.76
     - 14.80

The ``cal`` figures are from run E and the model's from run J. The model's calibrated code equals ``cal``'s at every corner. Before the part-code term the model kept code 14 at ss_cold against ``cal``'s 13 (run D), because the transistors' pad wave at part codes stands above n/15 of their full-code wave. At code 12 the model's coil power lies within 0.011 to 0.085 dB of the transistors', and its p pad's mean - min within 1.84 to 2.96% (run J), which misses the project's 2.5% at tt and ff_cold (design notes, "Part-code pad swing read low"). The trip point read as coil power spans 0.33 dB over the four corners, against the 0.5 dB that the calibration budget holds for it, and the calibrated power stands 0.49 to 0.72 dB above the 14 dBm target. Over the 30 mismatch samples at ss_cold the model calibrates to between 14.63 and 14.69 dBm.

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

The smallest break-before-make dead time over the four corners is 1.30 ps, on the rising edge at ff_cold, since the park gate's copies load the nfet switch gates (3.35 ps before). The sf and fs crossings were last run on the cell without the park link and have not been run on this one. With VREF at its limits, ``cal`` at tt ended at code 10 and 13.68 dBm (0.594 V) and at code 11 and 14.53 dBm (0.606 V), and ``det`` puts its threshold between 0.710 and 0.791 V over the corners and crossings at both limits.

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

Every binding row of the ribcoil specification is met in run E. The efficiency stretch row (45% at tt after extraction) is not reached, with 37.96% at tt, down from 40.1% in run D because the park link's capacitance and its gate's copies cost about 7 mW from VDDPA at full code. The switches are 2.6 times W_opt, which trades the typical coil margin (0.16 dB in run E) against efficiency at the slow corners. The third-harmonic stretch row is met.

Two project rows are not met, and both stand in ``signoff/pending`` with three attempts in the design notes. With det and cmp extracted, the detector and comparator chain decides high at -1 mV of overdrive at ss_hot (``cmp_decision_neg``), because its offset without mismatch is -1.06 mV there, against +0.31, -0.19 and +0.94 mV at tt, ss_cold and ff_cold. The offset follows the hold node's drift at the strobe against the preamplifier's lag, which move in opposite directions over the corners. At the detector's gain of about 0.28 mV of HOLD - REPL per mV of pad swing, 1 mV of chain offset moves the threshold by about 0.04 dB, which the trip point's spread in ``cal`` already contains. The model's p pad at code 12 (``model_part_pad_agreement``) misses its 2.5% by 0.42 points at tt and 0.51 points at ff_cold, while the model's calibrated code equals ``cal``'s at every corner.

Curves
------

The curves of the sections above and the calibrated power of the 30 mismatch samples are drawn by ``doc/plots.py`` (``make plots``) from run E.

.. image:: img/spread.png

The drawn unit cell, redrawn by ``make picture`` from the layout script:

.. image:: img/pa_cell.png
