Design review
=============

The findings R1 to R7 come from readings of the plan made before any circuit was drawn, by hand calculation against the ribcoil specification and the kit's model files, and the cases S1 to S3 from a second reading. R8 to R12 come from a reading of the plan against the first circuit's netlists and benches, R13 to R16 from a reading of the work that draws the unit cell and builds the model, R17 to R21 from a reading of the work that draws the sense path and the carrier buffer with a floorplan of the macro and of the work that adds the operating modes and the model at part code, and R22 from a reading of EN's sequencing against the whole macro. Each row gives the failing case as it was found, its severity, the fix taken and the bench or run that covers it. Where a covering bench is not built yet, the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A code change steps the common mode of both pads by Δn/15 of VDD/2, and the step decays only with the 60 ns pad bias. A single-ended detector reads it as swing, so at ff_cold the MSB trial is dropped and the search ends at code 7. A full-code run started from an operating point with the switch nodes at a rail leaves the pads up to 0.4 V off.
     - high
     - The detector's divider node is AC-coupled to its VREF bias with 3 ns or less. pa_full starts every unit with no DC across it. The model is to carry the step.
     - ``det`` bench (code step with its DC shift, residual at release), ``cal`` printing the pad common mode and detector error at each strobe, ``pa_full`` node extremes
   * - R2
     - At the MIM corners the array reactance shift adds at right angles to a low real part, giving 5.1 to 5.7% against the 5% load row at ff_cold.
     - high
     - Real part near 39 ohm, array of 15 units of 2.85 pF (7.5 ohm differential), reactance centred between the cap corners, pad and ESD capacitance in the AC bench. The worst corner reads 3.6%.
     - ``network`` at every corner, printing real and imaginary parts
   * - R3
     - Drive power was counted over one switch pair, while both half-bridges toggle every period. Efficiency at ss_hot could fall under 35%.
     - medium
     - The sizing script counts every switch gate toggled in a period and prints the drive power with the taper. Drive budget 55 mW, supply 140 mW.
     - ``sizing`` (b and drive power), ``pa_full`` (VDD and VDDPA power apart, efficiency at every corner)
   * - R4
     - With tank Q 800 and inductor Q 100 the network efficiency is 0.90 to 0.91, and a tank at exact resonance carries under 14 V.
     - medium
     - Tank capacitor at 60 ohm with Q 1000, series inductor Q 120, shunt capacitor Q 500.
     - ``network`` (network efficiency), ``pa_full`` (coil power and tank voltage at tt)
   * - R5
     - An NMOS follower with its body at ground leaves the replica output under the comparator pair's threshold at ss_cold.
     - medium
     - PMOS followers in their own n-wells on the negative peak, replica on a VREF tap, NMOS-input StrongARM, VREF near 0.6 V.
     - ``detcmp`` (headroom and decision at 1 mV overdrive), run at ss_cold
   * - R6
     - With a 13 ohm array the settled pad reaches VDD + 0.5 V at ff_cold.
     - medium
     - Array reactance held near 7.5 ohm differential.
     - ``pa_full`` vover_v and vmin_v at every corner (0.40 V and -0.32 V at ff_cold)
   * - R7
     - By the plan's own rate the cal run needs 16 to 19 minutes a corner, not 12.
     - low
     - Every transient sets its maximum step, and every long bench a time-out.
     - CPU time of each bench in the CI log
   * - S1
     - EN raised before the carrier runs: no pad swing, every trial reads below threshold, and the search keeps code 15 (about 18.3 dBm at ff_cold) until EN is cycled.
     - medium
     - EN must stay low until the supplies, VREF, CLK and the carrier are valid, and must be cycled after a carrier loss. The rule stands in the pin table of the README, and EN low clears every register of the logic.
     - the no-carrier case of the ``logic`` bench, which raises EN with the model's carrier stopped, expects code 15 with DONE and no unknown output, starts the carrier, and expects the right code after an EN cycle
   * - S2
     - The calibration error budget has no line for VREF, and VREF has no stated tolerance. A host reference 2% high adds 0.17 dB and takes the sum past 1.5 dB.
     - medium
     - VREF is 0.600 V ±1% at the pin, with a 0.09 dB line in the budget. The host source of the benches is a parameter.
     - ``det_threshold_vref`` (the block-bench threshold at 0.594 and 0.606 V at every corner), and ``cal`` at tt at both limits, run once outside CI and recorded in the design notes
   * - S3
     - The only configuration is of kind models, so a drawn unit cell with a DRC or LVS fault would pass CI.
     - medium
     - ``signoff/pa_cell.toml`` of kind analog judges the drawn cell: DRC, LVS, its extraction and the ``unit`` bench of the cell alone.
     - the CI log of ``pa_cell.toml``, with the planted layout fault (a missing via3 under the switch-node strap) caught by LVS
   * - R8
     - The budget's threshold line held only the detector's block-bench spread. The array's quadrature drop at the pad and the divider's coupling droop move the detected peak by about ±0.19 and ±0.17 dB over the corners while coil power hardly moves, which takes the sum to 1.67 to 1.84 dB.
     - medium
     - The threshold's corner spread is read in the loop. ``cal`` reads every trial's coil power and decision, and the trip point where HOLD - REPL crosses zero between the bracketing trials. It is held to 0.5 dB end to end over the corners and crossings.
     - ``cal.trip_dbm`` at every corner in CI and at the crossings outside it
   * - R9
     - The model's full-code transients, its 30 samples and a model fault that reruns at every corner add about 120 CPU minutes to a 23-minute run.
     - medium
     - The model is split into a cheap ``model`` bench and ``model_agree``, which alone runs a full-code transient, and its circuit fault is aimed at ``model``'s calibrated-power row.
     - the CI wall time, and the table of CPU minutes in the design notes
   * - R10
     - 40 ns of settling leaves 3.6% of a step at a 12 ns loop mode, up to 0.06 dB on a downward trial, which no budget line held.
     - low
     - A 0.05 dB line. ``cal`` fits a damped cosine to the coil envelope of each settle phase and prints its time constant and the envelope's error at release. The settle phase grows to 50 ns only if the time constant passes 8.7 ns.
     - ``cal.settle_tau_ns`` and ``cal.settle_err_db`` at every corner and crossing
   * - R11
     - The bond wire's 300 ohm shunt had been raised from 200 ohm while the coil row was being closed. It damped the chip-to-board mode that a real package rings in, so a bench model had become a tuning parameter.
     - medium
     - Each bond wire is 1 mm of 25 um gold with skin-effect loss, 0.124 ohm at 990 MHz and 0.393 ohm at 10 GHz. The resonance that then rang past the node row at ff_cold is damped on chip by a 15 ohm resistor behind the VREF pin.
     - ``pa_full`` vmin_v and vover_v at every corner and crossing with the physical wires
   * - R12
     - The typical coil row was met by 0.08 dB on the schematic, and extraction adds switch-node and gate capacitance.
     - medium
     - Switches widened to 3.24 W_opt with their pre-drivers and final stages, for 17.26 dBm at tt on the schematic before the cell was drawn.
     - ``pa_full`` at tt on the schematic before drawing and on the extracted cell in CI
   * - R13
     - Once ``ribcoil.toml`` names the drawn cell, a build that does not draw it fails every bench, and a check that runs only ``ribcoil.toml`` never runs DRC, LVS or the layout fault.
     - high
     - The default ``make`` draws and extracts the layout, ``make check`` runs every configuration in ``signoff/``, and the layout fault rebuilds the layout from its patched script.
     - the CI log showing ``pa_cell.toml``'s DRC, LVS, row and fault
   * - R14
     - The model took the detector's threshold from block benches, but the whole circuit's pad wave reads about 15% above the block bench's square wave, so the model's calibrated power could sit about 1.2 dB from the transistors' while its full-code power agrees. A row on the smallest step gives a model-moving fault nothing realistic to trip.
     - high
     - The model synthesises the pad wave from the switch node's harmonics, simulated on one cell into its share of the packages, decoupling and board, through the network's AC transfer to the pad, and measures the detector's threshold on that wave. ``model`` prints its calibrated code and power without mismatch under a project row with the 12.5 to 15.5 dBm window, ``model_agree`` prints the full-code pad swing against the transistors' under a 5% project row, and the circuit fault (the threshold tap's lower resistor written 119 for 199) aims at ``model``'s calibrated-power row. Run B of the datasheet gave the model's calibrated power within 0.09 dB of ``cal``'s at tt, ss_hot and ff_cold, one code higher at ss_cold (14.56 against 14.07 dBm), and the pad swing within 1.8 to 4.6%.
     - ``model.cal_dbm`` beside ``cal.coil_dbm`` at every corner, and ``model_agree.pad_agree_pct`` at every corner (the datasheet's calibration table)
   * - R15
     - cal takes 18 to 21 minutes a corner, and the extracted cell in fifteen places could push CI past 30 minutes and cal past its time-out.
     - medium
     - cal's step was compared against a 5 ps run (0.013 dB and the same code at tt with 10 ps), the whole-circuit benches use the KLU solver, cal ends at 390 ns, and the extraction merges each transistor's fingers into one device.
     - the table of CPU minutes in the design notes, and the CI wall time
   * - R16
     - The break-before-make dead time is a race between a weak nfet and a weak pfet, and sf and fs skew it.
     - medium
     - The cell bench is run at sf and fs at both supply and temperature ends.
     - ``cell`` dead time at the sf and fs crossings, recorded in the design notes
   * - R17
     - The search's own code steps move both pads' common mode by Δn/15 of the switch-node mean, which the pad bias takes about 66 ns to pull back, and no bench had measured the pads through a whole calibration. A manual code or a trim that jumped many cells at once would lift the pads far past the node row (about 2.86 V at tt from parked cells to code 15).
     - high
     - ``cal`` prints the pads' lowest voltage and their highest above the supply over its whole run, under project rows of -0.5 V and +0.5 V at every corner. Every code change that MAN, CODE_IN or TRIM makes is a ramp of one cell each 10 CLK periods, and DONE rises at the ramp's end.
     - ``cal.pad_min_v`` and ``cal.pad_over_v`` at every corner in CI; ``step`` (one cell at full amplitude, code 14 to 15) with the pads' and every moving node's extremes at every corner in CI (run E: nodes no lower than -0.43 V and no higher than 0.48 V above the supply); ``make modes`` (MAN from parked cells to 15, TRIM from -4 to +3 after DONE, through ``d_cosim`` at ff_cold), recorded in the design notes; the ramp checks of the ``logic`` bench
   * - R18
     - Lumped buses made all fifteen cells switch at one instant. An end-fed thin clock bus over the 1.3 mm row gives about 70 ps from the first cell to the last, and a cell that switches early drives its unit against the others (about 13 mW at tt for 40 ps).
     - high
     - ``ip/ribcoil.spice`` writes the summing buses, the clock buses and the VDDPA and VSS rails as ladders of one R and C section a cell at the drawn 85.84 um pitch, from the floorplan, with rf_buf, the pads and the supply pins at the row's centre. The clock buses are metal4 3 um wide (1.35 ohm and 8.5 fF a section).
     - ``pa_full.edge_spread_ps`` at every corner under a project row of 5 ps (0.09 to 0.27 ps in the integration run), and the coil and efficiency rows on the ladders
   * - R19
     - The model scaled the pad wave as n/15 of its full-code wave, but at code 11 the transistors' pad wave, which the detector reads, stands 6.4% above that while the coil power agrees to 0.02 dB, so the model calibrated one code off at ss_cold.
     - medium
     - The model takes a part-code term from its own block bench of four enabled cells and one parked cell in a third of the board, and ``model_part`` runs its own transient at code 12 and prints the coil power and the p pad's mean - min against the model's, under project rows of 0.2 dB and 2.5%.
     - ``model_part.part_agree_db`` and ``part_pad_agree_pct`` (printed by ``model_agree`` until the two comparisons became two benches) at every corner in CI (run E of the datasheet: 0.015 to 0.086 dB, and 1.85 to 3.01% with tt and ff_cold over the 2.5% row, which stands in ``signoff/pending``); the datasheet's calibration table, where the model's code equals ``cal``'s at every corner
   * - R20
     - A trim that added codes would undo the corner correction: at TRIM -4 the corners' calibrated codes would spread over 2.9 dB instead of 0.9 dB.
     - medium
     - TRIM scales the calibrated code by 10^(TRIM/20), rounded and held to 0..15, from a table in the logic.
     - the ``logic`` bench over every TRIM at every calibrated code, the planted ``trim_wraps`` fault, and the datasheet's coil power against TRIM
   * - R21
     - A tap of 40 equal 10.5 um segments moves the threshold in steps of about 0.38 dB, so the retune after extraction could miss by ±0.19 dB, which the budget did not hold.
     - medium
     - The tap is 88 interleaved units of 4.775 um (16.8 mV or 0.195 dB of threshold a unit on the extracted det), set to 46 over 42 after extraction, and the budget carries a 0.1 dB line for the half segment.
     - the ``det`` bench's threshold on the extraction (0.751 V at tt against the schematic's 0.744 V), and ``cal``'s trip point at every corner
   * - R22
     - The carrier starting with cells enabled pulls the pads under the node row; the held code lets coil power follow VDDPA.
     - medium
     - EN low when the carrier starts or returns, and cycled after VDDPA moves.
     - the datasheet and README
