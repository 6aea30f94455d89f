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
     - model bench (bench/model.py) and model_psrr: at tt the model gives
       33.57 dB against the extracted core's 34.63 dB at divider-only load
       and 34.03 against 35.06 dB at 200 uA (CI run on commit 6507ff7);
       ``make model-record``
       (runs/model.txt) compares it at every corner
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
     - Withdrawn by DR26: the kit's deck, which sign-off runs on the drawn
       core, holds both rules, so no second checker is written.
     - drc of signoff/core.toml on the drawn core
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

Findings on the first circuit
-----------------------------

The first landed circuit was read as netlists and benches, and its key
figures were run again on the schematic by other methods. Each finding below
is covered by a bench, a row or a committed record.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - Local compensation loop (VOUT, Cc, output-side cascode, pass gate).
       Broken at the pass gate the phase margin at tt was 11.5 to 45.8
       degrees, and small load steps rang at 2.35 MHz (light) and near
       10 MHz (heavy). The FB/FBIN break leaves this loop closed.
     - blocks sign-off
     - A series RC from the pass gate to the rail (150 kohm, 1.35 pF)
       makes the gate resistive around the local crossover, and the heavy
       range adds 40 kohm and 0.5 pF through a switch at the rail end. A
       0.3 pF feed-forward capacitor across the divider restores the main
       loop's phase at divider-only load.
     - loadstep bench with own rows step_light_overshoot and
       step_heavy_overshoot (20% at most, every corner, extracted core);
       make passgate, runs/passgate.txt (45 degrees at least, every corner,
       both ranges at divider-only, 10% and full load, schematic)
   * - DR19
     - Rejection at slow, heavy range: the mirror-side cascode, the PMOS
       loads, the VBNC source and the VBP leg's cascode sat below their
       saturation voltage at 1.4 V, ss, 0 C, and rejection at 100 kHz fell
       to 23.6 dB.
     - binding row missed
     - Thin-oxide PMOS loads in wells on their own sources, thick-oxide
       cascodes with their wells on their sources, a VBNC diode over a
       resistor that sets the folding nodes' level, a VBP replica of the
       mirror branch whose current follows the range, 12 um folding
       cascodes (36 um since DR29) and a 200 um pass device.
     - make headroom, runs/headroom.txt (every amplifier device at least
       50 mV above saturation at slow in both ranges); psrr_100k at every
       corner
   * - DR20
     - rail_40u read 6.745 V at tt and 4.19 V at fast, because the line
       through the 1.40 and 1.60 V presets was extrapolated past a curved
       slope.
     - wrong figure in the results
     - The rect bench interpolates only between presets whose slopes have
       opposite signs and whose means lie within 50 mV. A search of
       single-preset runs finds them (1.4, 2.2, 3.0 and 3.8 V first, then
       20 mV either side of the best guess, four passes at most), and a run
       without such a bracket fails with its reason.
     - rect bench and the tests of its arithmetic; 2.817 V (tt), 2.963 V
       (slow) and 2.569 V (fast) on the schematic
   * - DR21
     - At -6 dBm into 1 uA the rectified rail passes the 3.0 V range that
       the regulator is judged over.
     - risk to the regulator at light load
     - The input overvoltage clamp of the later work.
     - make rail-light, runs/rail_light.txt: 3.218 V (tt), 3.422 V (slow),
       2.931 V (fast), schematic; open as rail_light_clamp in
       signoff/pending
   * - DR22
     - The loop bench's copy of the input-pair gate on FB sat at a fixed
       0.75 V with VDS = 0 and loaded FB with about twice the real input's
       capacitance, so the gain margins read 1.25 to 1.5 dB optimistic.
     - figure error
     - The FB side carries a replica input pair on its own tail current
       source, with the core's tail current and its drains at the folding
       nodes' levels, so its tail follows the gate as in the core.
     - loop bench; make loop-crosscheck, runs/loop_crosscheck.txt: agreement
       with double injection at tt and slow
   * - DR23
     - The loop bench held 61 nodeset parameters and read-backs written by
       a script that was not committed.
     - maintainability
     - Each case's state comes from a closed-loop power-up whose end state
       ngspice writes and reads back as nodesets for the open loop. Nothing
       is hand-typed, and a transient fallback in the open loop fails the
       run.
     - loop bench, which still stops unless range, tail current,
       regulation and the replica's tail are right
   * - DR24
     - The core carries a 20 kohm rppd in the tail path only so that the
       benches can read the tail current.
     - test element in the product
     - Kept, with its reason beside it: a net voltage still reads on the
       extracted core, where device probes are renumbered. It costs 40 mV
       of tail headroom at heavy, which the headroom record includes.
     - loop bench (tail check per case), runs/headroom.txt
   * - DR25
     - The reference's comment called XMN2 against XMN1 8:1 and the failure
       note blamed moderate inversion for 50 mV. The pair is 4:1, since the
       kit's w is the total width, and 50 mV is the weak-inversion value of
       a 4:1 pair.
     - wrong reasoning on record
     - Comment and failure note corrected. The circuit is unchanged.
     - reading
   * - DR26
     - A project script measuring LU.b and the wide-metal spacings would
       check again what the kit's DRC deck already checks.
     - a second checker
     - None is written. The sign-off DRC runs the kit's deck with its
       latch-up and wide-metal rules, and doc/layout.rst says so.
     - drc of signoff/core.toml on the drawn core

Findings on the repaired core
-----------------------------

The changed plan of the core (thin-oxide loads, rebuilt bias legs, damping
network, larger feed-forward capacitor) was reviewed before it was drawn, by
a reviewer who took no part in it and worked concrete cases on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - Rail step from 0 to 3.0 V in 10 ns through 50 ohm onto 1 nF, tt. The
       reference's start-up surge pulled IB_EA 1.36 V below the rail, VBNC
       rose to 2.87 V before the sinks were biased, and the folding
       cascodes charged the 2.7 pF on FL from DL. The thin-oxide loads saw
       1.95 V gate to source and 2.23 V gate to bulk, and the thin-oxide
       sinks 1.83 V on their gates.
     - major, thin-oxide overstress
     - A 1 pF capacitor on VBNC slows the cascodes' turn-on, the
       reference's start-up kick is ten times weaker, and the loads' wells
       sit on their own sources. The largest voltage across any thin-oxide
       device of the regulator is now 1.04 V, the output on its own
       inverter. A bypass diode and a rail clamp were tried first; the
       clamp leaked 13 to 145 nA into DL at fast and moved VOUT by up to
       9 mV.
     - stress bench with own row lv_stress (1.5 V at most, every corner):
       rail steps to 3.0 V and to 1.4 V, a range change and a load step
   * - DR28
     - Overload released with the rail held up: VOUT shorted through 1 ohm
       for 10 us on a 1.8 V bench rail. The damping capacitor follows the
       gate towards 0 V, and after the release the pass device charges the
       100 pF to the rail long before the amplifier recharges the gate
       network. Light range: VOUT peaks at 1.80 V and is still 1.32 V 40 us
       later. Heavy range: 1.63 V, back at 1.00 V. At 3.0 V both ranges
       reach the rail and the light range is still at 2.35 V 40 us later
       (the first circuit reached 1.55 V there).
     - major, outside the specified rows
     - Not fixed. A clamp of the gate at the rail less two thick-oxide
       diodes left the light-range peak at 1.80 V. On the harvested rail a
       hard short drains the storage and power-good resets the gate, so the
       case needs a rail that stays above 1.1 V through the overload. Three
       more attempts are recorded. An output-overvoltage detector that
       switched in the bleeder left the peak unchanged. The same detector
       dropping the core's enable brought the output back within 40 us but
       left the peak at 1.78 V. A current limit on the pass device held
       the peak to 1.010 V, but its own loop oscillated (DR30), so it was
       not merged.
     - overload bench (figures above, schematic) and
       runs/overload_attempts.txt; open as overload_release in
       signoff/pending
   * - DR29
     - Headroom at two crossings, 1.4 V. At ss, 70 C with wcs passives XPRS
       sits 5 to 13 mV in triode, XPLL and XPLR keep 20 to 26 mV in both
       ranges and XNCR 31.6 mV at 200 uA. At ss, 0 C with bcs passives XPRS
       keeps 14.5 to 23.6 mV and XNCR 34.8 mV.
     - minor, the binding rows hold there
     - The folding cascodes are three times wider (36 um), so they need
       about 30 mV less VGS under VBNC, and XRRC is shorter (1.6 Mohm),
       which lowers VBNC by a PTAT share. The loads are longer (16/5 um)
       for a higher VSG in the light range, their degeneration is 22 kohm,
       and the VBP replica's sinks (0.07 uA, 0.45 uA more at heavy) set
       the split between load and cascode. Every amplifier device keeps at
       least 54 mV at slow, at both crossings and at ff, 1.4 V, 0 C. The
       light range's three-sigma output spread at fast and 3.0 V narrowed
       from 36 to 15 mV on the extracted core, because the old loads sat in
       triode there. At ff and 70 C the input pair and the loads stay in
       triode as before, less deep, and the output-side cascode XPCR now
       keeps 17.2 mV at ff, 70 C, 1.4 V (52.6 mV before).
     - headroom bench at slow and at the crossings (schematic); the steps
       and their figures are in runs/headroom_attempts.txt; the ff, 70 C
       corners are open as headroom_crossings in signoff/pending

Review of the current limit
---------------------------

The current limit of the third overload attempt (DR28) was a change of the
core's topology, so it was reviewed before it was merged, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR30
     - The limit's own loop (gate, sense finger XPS, SNS, pull-down XNLM,
       PL, pull-up XPU) has three high-impedance nodes and no
       compensation. Broken at XPU's gate with the output loaded just above
       the limit, its phase margin is -48 to -62 degrees at 64 to 90 MHz
       (tt, fast, ss at 70 C and 1.4 V, ss at 0 C and 3.0 V). During a
       short the gate swings 146 to 248 mV peak to peak at 14 MHz, and
       under a 1.6 kohm load VOUT swings 121 mV peak to peak at 2.9 MHz
       (tt).
     - major
     - The limit was not merged. A limit that compares in current mode,
       with the gate as its only high-impedance node, or that feeds the
       folding node so that Cc compensates it, is the next attempt.
     - runs/overload_attempts.txt; open as overload_release in
       signoff/pending
   * - DR31
     - A rail step from 3.0 to 1.4 V in 10 ns through 50 ohm onto the
       storage, light range, 1 uA, tt. The gate follows the rail down and
       the output decays from 0.99 to 0.59 V in 30 us, until power-good
       falls at 120.5 us. At fast the output recovers at 86.8 us. Found on
       the core before the rebudget, with and without the limit.
     - minor, far faster than the loaded storage can fall
     - Not fixed, the cause is not found. A collapse of IB_EA on the fast
       fall is the likely one.
     - the review's own deck (schematic, figures above); open as
       rail_step_down in signoff/pending

Review of the drawn core, the model and the stress cases
--------------------------------------------------------

The landed project was read again as netlists, benches, layout script and
records, and run by other methods: the loop broken at the pass gate by double
injection, load steps, rail falls, overloads and power-up ramps outside the
rows, the extraction's couplings removed one at a time, and the model at
operating points it was never compared at. Rows that say "open" name the work
that takes them: the output's safety after overloads with the core's redraw,
and the model with the drawn periphery.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR32
     - Rail falls from 3.0 to 1.4 V through 50 ohm in 10 ns to 4 us, light
       range, 1 uA. The rail-referenced capacitor on the reference's
       start-up node drove it to -0.45 V and the NMOS gate line to -0.15 V,
       every bias current stopped, the bias-ready flag (an inverter on the
       start-up node) read ready, and the comparator without tail current
       held its state. VOUT sagged to 0.60 V with power-good high for 45 us
       at tt, power-good never fell at slow, and VOUT came back at 1.18 to
       1.39 V at fast. This was the cause that DR31 left open.
     - major, the logic rail leaves its band with power-good high
     - The bias-ready flag senses the reference's current: a quarter-branch
       copy (XMC, 50 nA) into about 20 Mohm reads about 1 V while the
       reference runs and 0 V without it, and drives the start-up kick and
       BOK. The gate lines are held to their own rails by 0.5 pF (XCP to
       VRECT, XCN to VSS), so a rail edge drives no node below ground. The
       comparator's enable falls when BOK does, and the PGOOD pin is the
       enable and the output-good detector together.
     - railfall bench, own rows railfall_vout_min, railfall_vout_max,
       railfall_recover and railfall_pg_glitches at every corner;
       fault_reference_cap
   * - DR33
     - A released 10 us short of VOUT drives VOUT to the rail (1.80 V on a
       1.8 V rail, 3.0 V on a 3.0 V rail) for 23 to 98 us at tt with
       power-good high. A 10 us step to three times the heavy range leaves
       the band for 0.3 us each way.
     - major
     - Open, taken by the work on the output's safety after overloads.
     - overload_release in signoff/pending
   * - DR34
     - Storage running down at 200 uA: power-good fell 0.6 us (tt) to
       1.1 us (slow) after VOUT had passed 0.9 V. Every fast power-up gave a
       50 to 180 ns power-good pulse at a 0.5 V rail with VOUT at 0.
     - major, power-good late or false
     - Divider units 1 um wide with a 73 fF feed-forward capacitor from the
       rail to the tap, the falling threshold at 23.5/8 of the reference,
       and the pin falling with the enable directly. The pin needs the
       output above about 0.94 V for 7 to 19 us (cold start, runs/coldstart.txt),
       and the enable and BOK are
       held low on fast rail edges (XCEN, XCPB, XCB).
     - railfall cases rundown_heavy, rise1vus and rise1vms in both ranges;
       runs/railfall_stress.txt (600 uA run-down)
   * - DR35
     - Full-range unload on the extracted core overshoots 23.3% (light) and
       22.8% (heavy) of the dip at slow.
     - near the own bar
     - Open, taken by the work on the output's safety after overloads.
     - not covered yet
   * - DR36
     - runs/passgate.txt, runs/loop_crosscheck.txt, runs/crossings.txt and
       runs/coldstart.txt were made on older cores. The loop bench reads 1.8
       to 2.4 degrees above double injection in the heavy range.
     - records do not describe the product
     - passgate, loop_crosscheck, crossings, headroom, model and coldstart
       rerun on this landing's final circuit, the cold start at every
       corner; rail_light, of the rectifier alone, which this landing does
       not change, was not, and the attempts records keep their own
       circuits. Bringing the loop bench within 1 degree of
       double injection is open, taken by the work on the core's redraw.
     - the records under runs/
   * - DR37
     - The model is 7.7 to 12.8 dB off at 1 MHz at every heavy-range point,
       because the reference block enters as admittances read at 100 kHz.
     - the model predicts one frequency
     - Open, taken by the work on the model and the drawn periphery.
     - model_psrr at 100 kHz only
   * - DR38
     - GATE beside VBNC and IB_EA beside the VOUT spine cost 1.3 dB of
       rejection at 100 kHz.
     - margin
     - Open, taken by the core's redraw.
     - psrr rows (met)
   * - DR39
     - No substrate ring around the pass device or the input pair.
     - robustness
     - Open, taken by the core's redraw.
     - reading only
   * - DR40
     - 40 to 47 ohm of unextracted strap between the ports and the pass
       device, no end dummies on the NMOS groups, FB's wire load estimated
       at 10 fF where the core puts 71.5 fF.
     - figure error, matching
     - Open, taken by the core's redraw.
     - reading only
   * - DR41
     - A clean clone's CI on a machine shared with other simulations failed:
       chain gave no value within its 30 minutes. ``make chain`` took 23.4
       minutes on one core and printed nothing until its end.
     - CI passes only on an idle machine
     - The chain runs trapezoidal 100 ps steps (11 an RF period) for a
       shorter window and prints a line each simulated microsecond, and the
       cold start uses the same settings. The longest benches start first
       and ldo_dc takes 100 ns steps, so that CI stays under 30 minutes.
       Each bench's wall time is given with the CI run in the README.
     - CI; ``make chain``

Review of the changed supervisor
--------------------------------

The new reference sensing, comparator and power-good logic were a change of
topology, so the changed plan was reviewed on the schematic by a reviewer who
took no part in it, before this landing. The reviewer also ran the restart
after a fall (the kick's overshoot on IB_EA, 0.516 uA peak at tt, within what
DR27 allows), a stall at a 1.25 V rail and the sense's leakage (5.6 nA in
XMDP at 2.4 V), and found no fault there.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR42
     - Run-down at 200 uA, heavy range. With 2 um divider units and no
       feed-forward the tap lagged the rail, and power-good fell about
       0.2 V of rail late, after VOUT had left 0.9 V.
     - major
     - 1 um divider units, 73 fF from the rail to the tap, the pin falling
       with the enable directly.
     - railfall case rundown_heavy at every corner
   * - DR43
     - Power-up at 1 V/ms, light range, tt: the pin gave three edges and
       VOUT 0.921 V with power-good high. At a 1.3 V rail the core's
       parking switch cannot hold the light range's plates, and the
       hand-over from the start-up's heavy range dips VOUT at 18 mV/us until
       output-good falls, 3.3 us after it first rose.
     - major
     - The output-good detector has about 15 mV of hysteresis, and the pin
       waits until the output has been good for 7 us (fast) to 19 us
       (slow), longer than the dip takes. The parking switch itself is
       left to the core's redraw.
     - railfall case rise1vms_light at every corner
   * - DR44
     - Rail step from 0 to 3.0 V in 10 ns: the fast edge coupled the
       current-sense node up through XMC's drain and XMDP's gate, and BOK
       read ready for 300 to 370 ns before any current flowed.
     - major, power-good could rise on a dead reference
     - A capacitor from the sense node to ground (XCSN), 100 fF, later
       250 fF so that BOK also waits for the amplifier's bias line, which
       XCE slows.
     - own row bok_early on the bias_start bench at every corner
   * - DR45
     - A fall from 3.0 to 0.9 V in 1 us, below the operating range: the
       comparator, biased at 50 nA, falls after VOUT has left the band.
     - minor, outside the operating conditions
     - Not fixed. A faster comparator costs quiescent current that the
       light range's 4 uA limit leaves no room for.
     - runs/railfall_stress.txt; listed in signoff/pending
   * - DR46
     - Bench gaps: no power-up in the light range, no count of power-good
       edges, no 100 ns fall, no 600 uA run-down, no fall below 1.1 V.
     - cases missing
     - The rail-fall bench has power-ups in both ranges and counts the
       pin's edges, and ``make railfall-stress`` runs the other cases at
       every corner.
     - railfall_pg_glitches; runs/railfall_stress.txt

After the review, the rail-fall rows run on the extracted core showed a
failure that the schematic did not: in the heavy range a 10 ns or 1 us fall
drove VOUT to 1.39 V with power-good high, because the gate of the cascode
bias sinks and the amplifier's bias line lagged the rail in the drawn core.
The fix adds capacitors only (1 pF from VBH to VSS in ldo_core, 0.5 pF from
IB_EA to the rail in ibias) and no change of topology, so it was not put to
a second review; doc/failures.rst gives the attempts and figures. The
redraw of the core, which moves GATE away from VBNC and IB_EA beside VRECT
(DR38), takes up the 0.95 V aim that the heavy fall still misses. The model
record rerun on this circuit (runs/model.txt) reads the heavy range's
rejection at 1 MHz within 1.6 dB of the extracted core at every corner,
where DR37 found 7.7 to 12.8 dB; the record does not show how much of that
the new capacitors on the bias lines account for, so DR37 stays with the
work on the model.

Review of the safe supervisor
-----------------------------

The supervisor as landed was read as netlists and benches and run again by
other methods on the extracted core at every corner: the earlier stress
cases, further rail and load events, the loop broken at the pass gate and at
FB by double injection, full-range load steps, the reference's start-up
alone, the model at held-out points, and a clean clone's CI beside those
simulations. Every in-range rail fall, run-down, bounce, dip, burst and crawl
was sound. Rows that say "open" name the work that takes them: the output's
safety after overloads with the core's redraw, the budgets over the rail and
mismatch with the schematic as drawn and the cost of CI, and the model with
the drawn periphery.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR47
     - A 10 us short of VOUT on a held-up rail, released: about 12 us
       later power-good rose whatever VOUT was, with VOUT at 1.6 to 3.0 V,
       and stayed high for 11 to 190 us (light range, 3.0 V rail: 2.95 V
       with power-good high at tt). The output-good detector had a lower
       threshold only.
     - major
     - A window on the output on the detector's own 50 nA tail: a second
       pair of branches reads not too high below about 1.07 V, and both
       sides must read good before the hold starts. The overshoot itself
       stays with the overload work.
     - overload bench, own rows window_vout_min, window_vout_max at every
       corner at 1.8 and 3.0 V
   * - DR48
     - Rail step from 1.4 to 3.0 V through 50 ohm in 10 ns, light range,
       1 uA, extracted core: VOUT 1.103 V with power-good high, 10 us back
       into 0.96 to 1.04 V. The drawn pass gate carried 97 fF of wiring to
       nets that do not follow the rail, so its source-gate voltage jumped
       from 0.475 to 0.72 V for 60 ns.
     - major, in-range event
     - The pass gate is routed beside the rail: first in each channel
       under a rail-tied track, its spine beside the rail's, over a metal2
       floor on the rail. Its coupling to other nets fell to about 37 fF.
       A gate-to-rail capacitor met the 1.05 V aim but cost 20 mV of droop
       and 5 degrees of phase margin, and was not kept.
     - railrise bench, own rows railrise_vout_min, railrise_vout_max,
       railrise_recover, railrise_pg_edges at every corner; the 1.05 V aim
       is missed by 7 to 13 mV (listed)
   * - DR49
     - Power-up onto a 1.4 V rail in the light range at slow: the hand-over
       from the start-up's heavy range came while the core's bias lines
       still charged. VOUT peaked at 1.053 V, then sagged to 0.927 to
       0.947 V with a power-good pulse (extracted core); on the schematic
       VOUT went to the rail with power-good high for about 30 us.
     - major
     - The core is enabled only once a timer, a copy of the bias lines'
       charge from the reference's current, has run; until then a copy of
       0.4 of the core's reference current is fed back onto IB_EA, so the
       bias lines charge faster. The range is handed over on the held
       output-good, and the bleeder loads the forced heavy range.
     - powerup bench, own rows powerup_vout_min, powerup_vout_max,
       powerup_pg_edges at every corner, at 1.4 and 3.0 V
   * - DR50
     - Power-good fell 0.2 to 1.0 us after VOUT left 0.9 V. The pin waited
       for the hold capacitor to discharge, okb rose at 50 nA into 20 fF to
       the rail, and a rail dip coupled okb below ground first.
     - major outside the load ranges
     - okb reaches the pin through one inverter, not through the hold; its
       rail capacitor is gone and its gates are small; that inverter's
       pull-up is starved to 0.1 uA, which flows only while ok rises, so it
       trips at an NMOS threshold. No bias current was added.
     - overload bench, own row pg_reaction (0.5 us; the 0.2 us aim is a
       stretch row, missed by slow sags)
   * - DR51
     - The power-good pin swung to VRECT, up to 3.0 V, while the logic
       that reads it runs from VOUT on thin oxide.
     - integration
     - The pin is driven from VOUT by a thick-oxide inverter whose gates
       take the request's VRECT swing, so it swings 0 to VOUT and cannot be
       high while VOUT is absent. Every bench reads the pin against VOUT.
     - overload, railfall and the new power-up and rail-rise benches;
       datasheet pin table
   * - DR52
     - Light range's idle current 4.57 uA at tt with a 3.0 V rail, against
       3.83 uA at 1.8 V and the 4 uA limit.
     - budget over the operating range
     - Open, with the work on budgets over the rail. The window adds no
       idle current: 3.828 and 4.567 uA (iq bench, tt, extracted core).
     - iq bench at 1.8 and 3.0 V
   * - DR53
     - The power-good comparator's rising threshold is judged without
       mismatch; an estimate from the kit's matching coefficients puts it
       at about 1.355 V at 3 sigma.
     - likely miss at 3 sigma
     - Open, with the work on budgets over mismatch.
     - pgood bench (nominal only so far)
   * - DR54
     - The folding sinks XNHL/XNHR and XNSL/XNSR are drawn as two
       half-width devices each, which carry 33% and 7% less current than
       the one-finger schematic; the model leaves out XCBH.
     - figure error
     - Open, with the work on the schematic as drawn.
     - not yet covered
   * - DR55
     - The loop bench's replica on FB lacks the 62 fF of drawn wiring on
       FBIN, so it reads 1.64 to 2.51 degrees above double injection in
       the heavy range.
     - figure error
     - Open, with the core's redraw, which takes FB's load from the
       extraction.
     - runs/loop_crosscheck.txt
   * - DR56
     - A clean clone's CI beside other simulations failed (chain out of
       time at every corner); alone it took 32.4 minutes and 186
       CPU-minutes, 40% of its simulation in ldo_dc's mismatch transients.
     - CI passes only on an idle 8-core machine
     - Open, with the work on the cost of CI. Each landing gives its CI's
       wall and CPU time.
     - CI
   * - DR57
     - The psrr and noise benches find their operating point only through
       ngspice's transient fallback.
     - figure at risk
     - Open, with the work on operating points; the AC benches' nodesets
       now also name the new power-good nodes.
     - psrr, noise benches

Review of the changed power-good plan
-------------------------------------

The window, the faster fall and the pin in the output's domain were a change
of topology, so the changed plan was reviewed by a reviewer who took no part
in it, on a snapshot before the rail-rise and first-start changes and before
the window's upper side was widened from a 2:1 to a 2.5:1 branch ratio. The
reviewer ran the overload bench at 1.4, 1.8 and 3.0 V at every corner, the
project's stress, rail-fall, start-up, range-change, load-step, low-rail and
power-good benches, and decks of its own (load steps and releases, range
changes with the pin counted, sags and rises of the output, power-ups,
collapses and dips of the rail, thresholds with 30 mismatch samples at tt,
the pin's drive), each on the extracted core. Sound: the reaction (0.17 to
0.29 us on every sag, rise, short and overload), the idle current (3.828 uA
light at 1.8 V, unchanged), power-ups onto 1.4 and 3.0 V, rail dips and
1 us rises, okb on dips, thin oxide in regulation, the pin's drive (1.5 to
3.7 uA sourced at 90% of 0.9 V, 26 to 58 uA sunk at 0.1 V) and every row of
the project's benches. The findings below are not fixed in this landing;
each is listed in signoff/pending. The bias timer, the boost and the held
hand-over of DR49 are a change of topology too, and have not been put to a
review of their own; the reviewer's snapshot did not hold them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR58
     - Upper side falls on in-range releases. A heavy 200 to 0 uA release
       peaks at 1.079 to 1.082 V and the pin falls for 12.5 to 26.4 us;
       with 30 mismatch samples at tt the upper threshold spreads with a
       sigma of 10.3 mV, and the pin fell on a 20 to 0 uA light release in
       8 of 30 samples and on the droop row's 150 to 10 uA release in 4 of
       30 (2:1 ratio, thresholds 1.045 to 1.048 V). With the 2.5:1 ratio
       the window bench reads 1.064 to 1.070 V, still below those peaks.
     - major: power-good falls on in-range load changes
     - Open. The upper threshold above the worst in-range overshoot plus
       3 sigma (about 1.09 V, with larger matched devices), or a filter on
       the upper side.
     - not yet covered; a load-step bench that counts the pin's edges,
       with samples
   * - DR59
     - Lower side falls on in-range steps. A heavy 0 to 200 uA step dips
       VOUT to 0.912 V at tt and 0.913 V at slow and the pin falls for 11.7
       and 15.8 us; the toggle_heavy_load event falls it at slow (0.922 V),
       and the droop row's step in 1 of 30 samples at tt. The faster okb
       now catches dips that the slow one rode through. The falling
       threshold is 0.929 to 0.946 V, with a sigma of 8.3 mV.
     - major: power-good falls on a specified event
     - Open. The lower threshold near 0.91 V, or the fast path only below
       about 0.9 V.
     - not yet covered; the same bench, and range_toggle with the pin
       counted
   * - DR60
     - The heavy range's bleeder is gated by the present output-good, so a
       window fall turns it off: after a 200 to 0 uA release VOUT stays
       above 1.04 V for 4.2 to 8.1 us (1 us before), and when the bleeder
       returns VOUT dips to 0.920 to 0.955 V, which trips the lower side
       again at tt.
     - major: an 80 mV output dip with no load change
     - Open. The bleeder and the light override gated by the enable and
       the lower side, or by the held output-good, not by the window.
     - not yet covered; lowest VOUT after full-range releases
   * - DR61
     - After a released short on a 3.0 V rail VOUT is at 2.98 to 3.00 V,
       the upper side holds the thin-oxide XNOU off, and its drain rises to
       VOUT less XNOKC's threshold: 2.18 to 2.28 V across it for 1.2 to
       25 us, every corner. Before, XNOK held that node at ground.
     - major: thin-oxide stress on every released overload at a high rail
     - Open, with the overshoot itself (DR33). XNOU thick-oxide, or the
       stack reordered so a thick-oxide device takes the drop.
     - not yet covered; a stress figure on released shorts at 3.0 V
   * - DR62
     - The rail collapsing to 0 V in 10 ns or 1 us: EN, OK and HELD fall
       with the rail, the request stays low and the pin follows VOUT down,
       which XPP's drain-well diode holds near the rail plus 0.6 V; the pin
       reads high for 3 to over 20 us with VOUT at 0.79 V down to 0.005 V.
       The former pin stage did the same.
     - major outside the operating range
     - Open. A rail-loss path in the output's domain that pulls the pin
       down and cuts its pull-up when VRECT falls below VOUT.
     - not yet covered; collapses to 0 V in the reaction row
   * - DR63
     - The netlist's comments and the plan gave about 0.94, 0.925 and
       1.06 V for thresholds that measure 0.929 to 0.946 V falling, 0.945
       to 0.959 V rising and 1.045 to 1.048 V upper (2:1 ratio).
     - figure error
     - The datasheet gives the window bench's figures (0.928 to 0.944 V
       held and 1.064 to 1.070 V upper with the 2.5:1 ratio); the
       netlist's comments on the lower side still give about 0.94 and
       0.925 V, and the spread with mismatch is not yet measured by a
       bench.
     - window bench (no row)
