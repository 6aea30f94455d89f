Design review
=============

The architecture was read against the specification before any circuit was
drawn, by reviewers who took no part in it. Each finding below comes with a
concrete failing case. The plan was changed for every finding, and no limit was
eased. The last column names the bench, test or run that now covers the case,
or says plainly what is still open.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Light range at divider-only and 20 uA load. With only 0.12 uA in each
       cascode branch, the cascode's 1/gm in series with Cc forms a lightly
       damped local loop near 0.35 to 1.2 MHz, and a three-node estimate gave
       a phase margin between -29 and +7 degrees.
     - blocks the loop rows
     - Every cascode branch carries at least the tail current: 0.3 uA tail
       with 0.5 uA branches in the light range, 2 uA tail with 3.5 uA
       branches in the heavy range.
     - loop bench, all eight margin rows
   * - DR2
     - Rectifier with RFN tied to VSS. Each stage's RFN-side capacitor is
       swung by the cross-coupled inverter and burns about 160 uA, more than
       the load.
     - likely misses the rail row
     - Balanced source, two 25 ohm halves in antiphase about VSS, with L/2
       and its Q = 30 loss in each leg and the shunt capacitor across
       RFP-RFN.
     - rect, rect_eff and chain benches
   * - DR3
     - A two-pole model of supply rejection predicts 13 to 17 dB at 100 kHz
       where the circuit gives 38 to 53 dB, because the local Cc loop holds
       the pass gate on VRECT.
     - likely misses the model row
     - Nodal model of folding node, gate, output and divider tap, with
       parameters from operating-point runs.
     - open: the model is not built yet and model_psrr is pending
   * - DR4
     - A short rectifier transient reads the preset. A true rail of 1.30 V
       reads 1.42 V after a few microseconds from a 1.45 V preset.
     - false pass of the rail row
     - Two presets (1.40 and 1.60 V). The rail is where the line through the
       two mean slopes crosses zero, and the run fails on a non-finite slope
       or a slope that does not fall with voltage.
     - rect bench with its post step, and the tests of the slope arithmetic
   * - DR5
     - An inverted loop read from its first point gives 240 degrees of phase
       margin and passes. A pure two-pole loop has no -180 degree crossing.
     - can pass a bad loop
     - Phase shifted by whole turns so its lowest-frequency point lies
       nearest 0, failing beyond 90 degrees. Margin wrapped into plus or
       minus 180 degrees. Gain margin printed as the bound at the sweep end
       where the phase never reaches -180 degrees.
     - tests of the loop-gain extractor
   * - DR6
     - Chain at the fast corner. A PTAT bias on rhigh rises 1.68 times, and
       the rail draws about 50 uA with a 20 uA load.
     - likely misses the chain at corners
     - Beta multiplier on rppd, bleeder connected only after start-up, chain
       load of 10 uA.
     - chain bench (typical met, corners pending), iq bench at typical
   * - DR7
     - Start-up at the slow corner with LIGHT high. The light range slews
       VOUT at about 65 mV/us, so 0.95 V takes 21 us. A level shifter whose
       inputs both sit at 0 while VOUT is 0 has no defined state.
     - likely misses start-up time
     - LIGHT_H holds the heavy range while EN is low and until VOUT passes
       0.9 V.
     - startup bench in both LIGHT states
   * - DR8
     - Output error at 3 sigma. In weak inversion the sink and load pairs add
       to the input pair's offset, and the budget summed to exactly 40 mV.
     - likely misses the light output rows
     - Budget per range with 8 mV left over. Sink and load pairs degenerated
       with rppd.
     - ldo_dc bench with 30 mismatch samples at both rail ends
   * - DR9
     - Minimum-width rhigh in the divider gives 13 mV at 3 sigma against a
       3 mV budget.
     - likely misses the output rows
     - Divider in five equal units of rppd or wide rhigh, in common centroid
       once drawn.
     - ldo_dc bench with 30 samples; the drawn divider is not built yet
   * - DR10
     - Chain at the slow corner when power-good trips. Charging 100 pF to
       1.0 V takes 100 pC, so the storage dips 70 to 105 mV and leaves
       45 mV above a 1.15 V falling threshold.
     - risk of power-good chatter
     - Falling threshold at 1.10 V, dip budgeted at 110 mV, output regulating
       from a 1.19 V rail at 10 uA.
     - chain bench (lowest rail after power-good is printed), pgood bench
