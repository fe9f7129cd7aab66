Design review
=============

The findings R1 to R7 come from readings of the plan made before any circuit was drawn, by hand calculation against the ribcoil specification and the kit's model files, and the cases S1 to S3 from a second reading. Each row gives the failing case as it was found, its severity, the fix taken and the bench or run that covers it. Where a covering bench is not built yet, the item stands in ``signoff/pending``.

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
     - a no-carrier case in the logic bench, not built yet (pending)
   * - S2
     - The calibration error budget has no line for VREF, and VREF has no stated tolerance. A host reference 2% high adds 0.17 dB and takes the sum past 1.5 dB.
     - medium
     - Still open. VREF needs a nominal value and tolerance at the pin, a line in the error budget, and cal runs at both limits.
     - pending
   * - S3
     - The only configuration is of kind models, so a drawn unit cell with a DRC or LVS fault would pass CI.
     - medium
     - A configuration of kind analog for pa_cell, with its layout, schematic and a short extracted bench, comes with the drawn cell.
     - pending until the cell is drawn
