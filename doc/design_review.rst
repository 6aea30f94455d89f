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
     - chain bench (met at typical and at every corner), iq bench at typical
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

Findings of the second review
-----------------------------

The second review read the plan and the specification only. Each case was then
run on the shortest bench that shows it, at the typical corner unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - Heavy range, no load, LIGHT raised in regulation. The PMOS loads drop
       to the light current at once while the NMOS sinks keep the heavy
       current until their mirror gate discharges, so the pass gate is pulled
       down and VOUT slews towards 1.4 V. No bench changed LIGHT while the
       output regulated, and no wait was stated between LIGHT falling and a
       load above 20 uA.
     - blocks the light range in use
     - Held: the first core kicked VOUT to 1.30 V, because Cc delayed the
       output-side folding node by about 150 ns. Matching capacitance on the
       mirror-side folding node makes both sides change together. Loads above
       20 uA may be applied 1 us after LIGHT falls.
     - range_toggle bench at 1.4 and 3.0 V, every corner: own rows
       toggle_to_light and toggle_to_heavy (40 mV at most) and
       toggle_heavy_load (a 150 uA step 1 us after LIGHT falls, 120 mV at
       most)
   * - DR12
     - Slow process, 0 C, VRECT 3.0 V, LIGHT high at 0.96 V. A level shifter
       with little overdrive stays heavy, and the heavy amplifier passes
       every light output and margin row, so only the idle current at
       typical would show it.
     - false pass of light rows
     - The shifter pulls down with LV NMOS devices shielded by HV cascodes
       gated from VOUT, against a weak PMOS latch. At slow, 0 C and 3.0 V it
       switches in about 12 ns (scratch run of the regulator alone).
     - loop and ldo_dc stop with an error unless LIGHT_H and the tail current
       match the selected range in every case
   * - DR13
     - A drawn core with an N+ area 25 um from its nearest substrate tie, or
       a wide Metal2 strap 0.21 um from its neighbour over 5 um. If the kit's
       deck omits or only partly checks these rules, DRC reports zero errors.
     - risk once the core is drawn
     - A project script measures LU.b and the wide-metal spacings on the
       drawn core, besides the kit's deck, and fails CI on a violation.
     - open: the core is not drawn yet, so the script is not built
       (rule_script in signoff/pending)
   * - DR14
     - Fast process at 70 C and 1.4 V. At 200 uA the pass device has 0.39 V
       across it while the bias is 1.4 times nominal, and only ldo_dc ran
       this state.
     - risk of an unseen margin or rejection miss
     - Fast and hot at 1.4 V joins the crossing runs, for every block's
       shortest bench and for loop, psrr and droop.
     - Own rows psrr_100k_low_rail, droop_low_rail and the eight
       pm_low_rail and gm_low_rail rows run loop, psrr and droop at a 1.4 V
       rail at tt and fast (the slow corner is at 1.4 V already), so the
       fast corner gives fast, 70 C and 1.4 V. The whole signoff run on the
       schematic met all there: phase margins 73.7 to
       88.3 degrees, gain margins 19.5 to 28.9 dB, rejection 48.2 dB, droop
       33.6 mV. The block benches are not yet run at the crossings
       (crossings in signoff/pending).

Findings while the first circuit was built
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - Light range loop gain. The dominant pole sits near 1 Hz, so a sweep
       from 10 Hz starts at -85 degrees, within a few degrees of the
       extractor's 90-degree inversion limit, and a corner with more gain
       would be refused as an inverted loop.
     - blocks the light margin rows at corners
     - The loop sweep starts at 10 mHz, where the phase is within 1 degree
       of 0.
     - loop bench
   * - DR16
     - Whole chain from a preset rail. With the rail forced at the operating
       point, Newton fails and ngspice falls back to a transient operating
       point that drains the storage to 0.47 V, so power-good tripped only
       after 13.5 us and VOUT had not settled.
     - false reading of the chain row
     - The chain starts with no operating point, from the preset storage
       and taps with every other node at 0.
     - chain bench (power-good now trips at 4.1 us)
   * - DR17
     - Loop bench at the slow and fast corners. Newton missed the open
       loop's state and the transient operating point could not settle it
       through the break, so the margin rows had no value there; and with
       the test source referred to FB, FB carried the real input pair's gate
       as well as its copy, which moved the gain margins by up to 9 dB.
     - no margin figure outside tt, and wrong gain margins at tt
     - Each case finds its state with the break shorted, then starts the
       open loop from it; the test source is referred to ground; the
       transient operating point runs 200 us.
     - loop bench, all margin rows at every corner
