Design failures
===============

Each entry is a failure met while the circuit was built or repaired, with its
cause and the fix that is now in the design or its bench.

Reference (ibias)
-----------------

Core current 142 nA instead of 200 nA
   The degeneration was sized for an 8:1 NMOS pair, but the pair is 4:1,
   because the kit's w is the total width of all fingers (XMN2 has 16 um in
   eight fingers, XMN1 4 um in two). In weak inversion a 4:1 pair gives
   n Ut ln 4, about 50 mV of gate-source difference, where 8:1 would give
   about 70 mV. The rppd segments were shortened to 64 um.

Bias-ready flag at 60% of the rail 20 ns into a fast step
   The PMOS gates that BOK drives in pgood coupled it up before any device
   conducted. A 30 fF MIM from BOK to VSS holds it low.

Bias-ready flag read ready on a stopped reference
   BOK was an inverter on the start-up node, and a fast rail fall coupled
   that node to -0.45 V through its rail-referenced capacitor, so the flag
   read ready while every branch current had stopped (design review DR32).
   The flag now reads a copy of the branch current, and the gate lines are
   held to their own rails.

Bias-ready flag ready 300 ns early on a 3.0 V step
   The rail edge coupled the current-sense node up through the copy's drain
   and the decision inverter's PMOS gate before any current flowed (design
   review DR44). 100 fF from the sense node to VSS holds it down (now 250 fF, below).

Power-good (pgood)
------------------

PGOOD pulsed high at a 0.8 V rail during the ramp
   When the reference started, the tail current step coupled the weakly
   driven tap node above VREF, because the tap-select NMOS switch was nearly
   off at that rail. The tap now feeds the comparator directly, hysteresis
   comes from a PMOS that shorts the top two divider units, and the second
   stage is held high until BOK rises.

Rising threshold at 1.33 V
   On a 10 mV/us ramp the divider's own capacitance lags it by 1.1%, and the
   comparator adds about 19 mV of delay. The shorted top pair was made a
   quarter unit shorter and the second-stage NMOS got a smaller gate.

Power-good draw 0.59 uA with PGOOD high
   Shorting two of the 13 units raises the divider current. The units were
   lengthened to 610 um.

Power-good 0.2 V late on a run-down
   With 2 um divider units the tap lagged a rail falling at 0.2 V/us by the
   divider's own capacitance, and power-good fell after VOUT had left 0.9 V
   (design review DR42). The units are 1 um wide and 73 fF from the rail to
   the tap cancels part of the lag.

False trip on a 10 ns fall with a larger feed-forward capacitor
   Feed-forward capacitors of about 0.1 pF and more pulled the tap below
   the reference on a 10 ns fall from 3.0 to 1.4 V at slow, and the
   regulator was disabled at a rail well inside its range. It is 73 fF.

Output 0.94 V with power-good high on a run-down at slow
   The aim is to keep VOUT above 0.95 V whenever power-good is high. On a
   200 uA run-down the comparator, with 50 nA in its tail and 25 nA in its
   second stage, lags the rail by about 0.1 V, and at slow the regulator
   leaves regulation first. Three attempts are recorded (railfall bench,
   schematic, run-down case): 2 um divider units fell after VOUT had left
   0.9 V; 1 um units with the feed-forward capacitor and the pin falling
   with the enable gave 0.935 V at slow (0.951 V tt, 0.965 V fast); the
   falling threshold half a divider unit higher (1.15 to 1.17 V) gave
   0.941 V at slow (0.958 V tt, 0.972 V fast). A higher falling threshold
   would take the hysteresis (0.135 V at fast) towards its 0.1 V limit, and
   a faster comparator would cost quiescent current that the light range's
   4 uA limit does not leave. The aim stays open in signoff/pending.

Rectifier (rect, match915)
--------------------------

Match detuned by wire loads
   Estimated wire loads on the phase nodes raised the rectifier's input
   capacitance from 149 to 167 fF. The input was measured again and the
   shunt capacitor cut from 297 to 280 fF, which raised peak efficiency from
   56.0 to 57.9%.

Measure window past the end of the transient
   ngspice returned a value rather than a failure for a window beyond the
   last time point, so the sentinel check did not catch it. The rectifier
   benches now check the last time point and stop with an error if the
   transient ended early.

Regulator (ldo_core, ldo)
-------------------------

Start-up overshoot to 1.8 V
   With the whole bias gated by EN, the sinks pulled the pass gate down
   before the mirror was up. The bias now stays on while the regulator is
   disabled, and EN gates only the tail, the heavy legs and the gate pull-up,
   so the output ramp is set by the tail current into Cc.

Start-up stuck at 1.76 V with 200 uA
   The node on which the parked Cc plate sat also biased the PMOS cascodes,
   so the output ramp starved them. That bias now has its own leg.

Range change kicked VOUT to 1.30 V
   Going from heavy to light, Cc made the output-side folding node settle
   about 150 ns late, so its cascode kept the heavy current while the mirror
   side dropped at once. Matching capacitance on the mirror-side folding
   node makes both sides change together.

Loop operating point not found
   Newton failed and the fallback held FBIN at the injection source's DC
   through 1 F, which left VOUT at the rail. The loop bench now starts each
   case from nodesets near regulation, runs the four cases one at a time,
   uses resistive loads, and stops with an error when the operating point is
   out of regulation.

Loop operating point still not found at the slow and fast corners
   Newton fails on the closed loop at the slow corner, and the transient
   operating point cannot settle a loop that is open at the break, so the
   bench ran out of its time at slow and failed at fast (heavy range,
   divider-only load). Each case now first finds its state with the break
   shorted by a resistor (a 1 nH short rang with the gate near 17 GHz and
   stalled the transient), then starts the open loop from that state through
   nodesets. Scratch runs of the loop bench on the schematic (``signoff sim
   ... loop``): all four cases at tt, slow, fast, and fast at 1.4 V, 8 to 31
   seconds each. Those nodesets were later replaced by a closed-loop
   power-up whose end state ngspice writes and reads back (design review
   DR23).

Transient operating point left unsettled at the slow corner
   ngspice's transient operating point runs 10 us by default. At the slow
   corner the closed light-range loop was still moving after it: VOUT 0.967
   V and pass gate 1.07 V, against 1.000 V and 0.83 V after 200 us (scratch
   run of the loop deck, light range, divider-only load). The loop,
   rejection and noise benches run it for 200 us.

Loop gain read with the input pair's gate on FB
   The injection source was referred to FB so that the 1 F kept FBIN on FB
   in a transient operating point. The real input pair's gate current was
   then drawn from FB as well, so FB carried twice the gate capacitance.
   The gain margins at tt read 20.9, 18.9, 28.8 and 17.5 dB (light
   divider-only, light 20 uA, heavy divider-only, heavy 200 uA) and now read
   20.2, 28.0, 24.2 and 25.3 dB, with the source referred to ground. A
   scratch run at tt with a different break (100 MOhm and a test current
   into FBIN) agreed within 0.24 dB and 0.17 degrees.

Time step collapse at the power-good edge
   The series resistance inside the kit's MIM capacitors makes the rail and
   the output stiff, and with the default trtol the time step collapsed. The
   regulator benches set trtol to 1.

Mirror branch out of saturation at a 1.4 V rail
   At 1.4 V, ss and 0 C the thick-oxide PMOS loads needed 0.86 V of VSG, so
   the mirror-side folding cascode kept 68 mV against 163 mV of saturation
   voltage, and rejection at 100 kHz fell to 23.6 dB. The loads are now
   thin-oxide devices, whose gate sits one diode drop below the rail, and
   the stack keeps at least 66 mV above saturation in every amplifier
   device (``make headroom``, runs/headroom.txt).

Cascode bias legs starved at a 1.4 V rail
   VBNC was a diode stacked on the sink master and sat at 1.29 V, leaving
   its PMOS source 0.1 V, and the VBP leg's shielded sink had 3 mV across
   its cascode. VBNC now comes from its own diode over a resistor that sets
   the folding nodes' level, and VBP from a replica of the mirror branch
   with a grounded thick-oxide sink.

Body effect on the PMOS cascodes
   With their wells on the rail the thick-oxide cascodes needed 0.96 V of
   VSG at 3.4 uA, against 0.75 V with the well on the source, which left the
   loads 10 mV short of saturation. Each cascode and the replica diode now
   sit in their own well tied to the source.

Mirror-side cascode squeezed in the light range
   A VBP replica with a fixed current set the loads' drain for the heavy
   range only. In the light range the load degeneration drop and both VSGs
   shrink, and the mirror-side cascode kept 16 mV. The replica's current
   now follows the range at an eighth of a branch, with an eighth-scale
   degeneration resistor, so both ranges keep the same margins.

Local loop rang at 2.35 MHz
   The loop through Cc, the output-side cascode, the pass gate and VOUT
   integrates twice above the folding node's pole, and only the load's
   conductance damped it. The loop broken at the pass gate read 13 degrees
   at tt with 20 uA and 22 degrees with 200 uA, and small load steps
   overshot by 46% (light) and 21% (heavy). A series RC from the gate to
   the rail now makes the gate resistive around the local crossover.

One damping resistor could not serve both ranges
   The light range wants about 180 kohm at the gate and the heavy range at
   full load about 30 kohm. With 80 kohm and 2 pF the heavy divider-only
   main loop fell to 49.6 degrees at slow, because the capacitor sits at the
   gate at the main crossover. The always-on branch is now 150 kohm and
   1.35 pF, the heavy range adds 40 kohm and 0.5 pF through a switch at the
   rail end, and a 0.3 pF feed-forward capacitor across the divider gives
   phase lead at the heavy crossover. Every case keeps at least 61 degrees
   in both breaks (``make passgate``, loop bench).

Transient operating point stalled at a 1.4 V rail
   After the rebudget, Newton missed the operating point at 1.4 V, and the
   transient operating point that ngspice then ran inside the ac analysis
   stalled for more than 10 minutes in the rejection bench. With nodesets on
   the core's bias nodes (bench/lib/core_nodeset.sp) and a DC iteration
   limit of 1000, Newton converges directly in under a second.

Rejection bench stalled on the extracted core
   At fast and a 1.4 V rail, Newton failed on the extracted core, whose
   resistor segments leave many nodes that only capacitors and series
   resistors hold, and the transient operating point that took over ran for
   more than 10 minutes. A 1 Tohm shunt on every node (rshunt) lets Newton
   converge directly; it moves the highest-impedance bias node by about
   2 uV.

Light-range output spread at fast and 3.0 V
   On the extracted core the light range's three-sigma output band at
   fast and 3.0 V was 0.9604 to 1.0332 V, 0.4 mV inside the row, and
   another draw of the 30 samples missed it (0.933 V). The loads XPLL and
   XPLR sat about 50 mV in triode there, so their mismatch reached the
   output with little loop gain to stop it. Longer loads (16/5 um), less
   degeneration and a new split between load and cascode narrowed the band
   to 0.9868 to 1.0147 V with the same second draw (design review DR29).

Current limit that oscillated
   A current limit on the pass device, tried for the overload release
   (design review DR28), closed a loop through the gate, the sense node
   and a pull-up node with no compensation. It oscillated at 14 MHz during
   a short and under a load just above the limit, which the overload bench
   did not see because it read the output only after the release. The
   limit was not merged (DR30).

Power-good pulses at the range hand-over on a slow power-up
   On a 1 V/ms power-up in the light range the start-up's heavy range hands
   over near a 1.3 V rail, where the core's parking switch cannot hold the
   light range's plates. VOUT then fell at 18 mV/us to 0.921 V, and the pin
   rose, fell and rose again (design review DR43). A 15 mV hysteresis on the
   output-good detector did not stop it. A delay of about 5 us on the pin
   cured tt but not fast, where it was 2.5 us against a dip that comes
   3.3 us after output-good rises. The delay's current was halved and its
   capacitor enlarged: in the cold start the pin now rises 7.3 us (fast),
   11.5 us (tt) and 19.1 us (slow) after the output reaches 0.95 V
   (runs/coldstart.txt, extracted core).

Output to the rail on a fast fall in the heavy range, extracted core
   On the extracted core (railfall bench, tt), a fall from 3.0 to 1.4 V in
   10 ns or 1 us in the heavy range drove VOUT to 1.39 V with power-good
   high, recovering after 3.3 to 4.1 us, where the schematic kept VOUT
   within 0.96 to 1.00 V. Probing showed the cascode bias VBP staying near
   1.0 V against its 0.41 V target for about 1.5 us after the fall: the
   load cascodes turned off, the folding side pulled the pass gate down and
   the pass device turned fully on. In the drawn core the gate of the VBP
   sinks (VBH, fed 0.1 uA) couples to falling lines (17 fF to EN, 29 fF to
   VBP), and the amplifier's bias line IB_EA, held only by a 0.2 uA sink,
   lags the rail, so the sinks stop while VBP must fall. Attempts, each on
   the extracted core at tt: 0.3 pF from VBP to the rail (no change, 0.875
   and 1.375 V); VBH shielded in the layout (its couplings gone, still 0.881
   and 1.370 V); the same with 0.5 pF from IB_EA to the rail (0.886 and
   1.314 V); 0.5 pF from VBH to VSS (0.921 and 1.056 V; 0.881 and 1.208 V at
   fast, where the rows fail); 1 pF from VBH to VSS (0.901 and 1.006 V);
   1.5 pF (0.899 V, and 1.405 V in another case); 0.5 pF from VBH plus 0.5 pF from IB_EA
   to the rail (0.930 and 1.052 V); 1 pF from VBH plus 0.25 pF from IB_EA
   (0.909 and 1.006 V); 1 pF from VBH plus 0.5 pF from IB_EA (0.919 and
   1.005 V at tt, 0.923 and 1.003 V at slow, 0.922 and 1.028 V at fast).
   The last is in the design (XCBH in ldo_core, XCE in ibias). Its lowest
   VOUT misses the 0.95 V aim in the 10 ns heavy fall at every corner; the
   rows (0.9 to 1.1 V) are met. The figures move by tens of millivolts
   with the routing that a capacitor's size changes, so the redraw of the
   core (GATE apart from VBNC, IB_EA beside VRECT) is where the aim is taken
   up again.

Bias-ready flag 0.5 us ahead of the amplifier's bias
   The 0.5 pF from IB_EA to the rail (XCE) starts the line at the rail on a
   power-up step, so its current reached half 0.50 us after BOK read ready
   at tt (bias_start bench, own row bok_early, at most 100 ns). The sense
   node's capacitor went from 100 to 250 fF, which delays BOK by about the
   same: 34 ns at tt, 0 at slow and 47 ns at fast.

Power-good high onto a released short
   The output-good detector had a lower threshold only, so after a
   released short power-good rose once its hold had run, with VOUT at 1.6
   to 3.0 V (design review DR47). The detector became a window: a second
   pair of branches on its 50 nA tail reads VOUT below about 1.07 V, and
   the pull-down of okb runs through both sides. The overload bench then
   kept power-good low through every release (VOUT within 0.90 to 1.09 V
   while it is high, tt, slow and fast at 1.8 and 3.0 V, extracted core).

Power-good 0.5 us late on a short at slow
   The first window fed okb straight to the pin's logic, without its 20 fF
   rail capacitor, and reacted in 0.28 us at tt on a 3.0 V rail. Its
   inverter was then given a long PMOS for a lower threshold, and at slow
   the pin fell 0.5 us after the short: the 1 um2 channel of that PMOS
   coupled okb to the rail, which dips by 0.85 V while the output is
   shorted, and pulled it to -0.27 V before the 50 nA could raise it. The
   PMOS went back to minimum, the other gates on okb were made minimum
   (0.27 us at slow), and the inverter's pull-up was starved to 0.1 uA so
   that it trips at an NMOS threshold: 0.08 to 0.24 us on a short and 0.24
   to 0.29 us on a three-times overload over the corners while it was
   designed, and at most 0.31 us in the CI run of the final circuit
   (overload bench, extracted core). The 0.2 us aim is missed by the overloads, whose
   output sags slowly past the detector's held threshold of about 0.925 V.

Output 1.10 V with power-good high on a rail rise, extracted core
   A rail step from 1.4 to 3.0 V in 10 ns in the light range took VOUT to
   1.103 V at tt (1.100 V at slow, 1.104 V at fast) with power-good high,
   and 9 to 12 us back into its band, where the schematic gave 1.037 V. The
   drawn pass gate carried 97 fF to nets that do not follow the rail
   (design review DR48). Re-tying all of GATE's wiring to VRECT in the
   netlist gave the schematic's value, so the wiring was the whole cause.
   GATE beside VRECT at the far side of each channel cut the other
   couplings to 58 fF, but its climbs crossed whole channels and VOUT still
   reached 1.078 V. A gate-to-rail capacitor of 0.49 pF met the 1.05 V aim
   but added 20 mV of droop at every corner, 28 mV of droop after a range
   change and cost 5 degrees of phase margin at divider-only load; the same
   capacitor switched in for the light range only floated through the
   start-up and kicked VOUT to 0.971 V at the hand-over. Neither was kept.
   GATE now runs first in each channel under a rail-tied track, its spine
   beside the rail's, over a metal2 floor on the rail: 1.061, 1.057 and
   1.063 V, back in band within 1.2 us (railrise bench).

Output 0.947 V with power-good high after a first start on a 1.4 V rail
   The start-up's heavy range handed over to the light range while the
   core's bias lines still charged (design review DR49). The hand-over on
   the held output-good alone did not help: VOUT peaked at 1.12 V before
   power-good and sat at 0.947 to 1.046 V while it was high (slow, 1.4 V,
   light, divider only), since the overshoot came from releasing the pass
   device early. A bias timer before the release cured that, but with the
   bleeder still on the range latch the forced heavy range rang at
   divider-only load and handed over at 0.980 V; the bleeder now follows
   the forced range. The timer alone made the chain miss at slow (0.814 V,
   because the chain bench ends 5 us after the enable), so 0.4 of the
   core's reference current is copied back onto IB_EA until the timer
   expires. With the copy's switch at the mirror's sources it still stole
   part of the reference once off (rejection at 1.4 V from 35.71 to
   35.07 dB); with a gain of 0.5 it doubled the reference's start-up kick
   and raised the thin-oxide stress to 1.33 V at slow; gated by the enable
   it came during that kick at slow. The switch now sits in the copy's own
   branch and the gain is 0.4 (powerup bench: 0.988 to 1.005 V with
   power-good high at every corner and rail, one edge each).

Benches
-------

Phase margin of -180 degrees from the injection capacitor
   A 1 F injection capacitor made the loop bench's matrix ill-conditioned,
   and the light range at fast read a phase margin of -180 degrees. It is
   now 1 uF, which leaves -v(FB)/v(FBIN) unchanged at the sweep's lowest
   frequency, and tt gave the same figures.

Four rectifier copies in one deck
   A rect deck with four preset copies took 120 s where one copy took 21 s,
   so the bracket search runs each preset alone.

Aborted ac analysis read as a loop gain
   When the ac analysis of the pass-gate bench aborted on its operating
   point, the double-injection arithmetic ran on stale vectors and wrote
   T = -1 at every frequency. The bench now fails a case whose sweep is
   short or whose loop gain is not finite.

Storage drained before the chain started
   With the rail forced by ``.ic``, the operating point failed and ngspice
   fell back to a transient operating point, which ignored the preset and
   left the storage at 0.47 V. The chain bench now skips the operating point
   and presets the storage, the rectifier taps and the inner plates of their
   kit capacitors, with every other node at 0.

Chain and cold start too slow
   At reltol 1e-4 and 34 ps steps the 25 us chain needed close to an hour.
   The chain now runs 15 us (power-good trips near 4 us and the output
   settles by 9 us) at reltol 1e-3 and 50 ps steps, in about 13 minutes.

Chain with no value within its time-out on a shared machine
   The 15 us chain at 50 ps steps took 23.4 minutes on an idle core and
   printed nothing until its end, so CI on a machine shared with other
   simulations timed out (design review DR41). The chain now takes
   trapezoidal steps of at most 100 ps, stops every simulated microsecond
   for a progress line, and ends 5 us after the tick at which the enable is
   first seen high (8 us at tt), which ``make chain`` shows as it runs. At tt
   on the extracted core it gave the enable at 2.553 us and VOUT 1.0002 V,
   against 2.575 us and 1.0003 V from the former 50 ps settings over the
   same window (two chain runs in this landing, made before the sense
   node's capacitor went from 100 to 250 fF, which moves the enable at tt
   to 2.37 us in CI). The power-good pin, held
   until the output has been good for about 10 us, rises after the run ends;
   the rail-fall and cold-start benches see it. The cold start takes the
   same steps and ends 3 us after the pin rises.

Pass-gate bench without an operating point on the changed supervisor
   With the power-good pin's hold nodes and the comparator's new states,
   newton and the transient operating point of the pass-gate bench failed in
   the heavy range ("timestep too small" in the power-good divider), so
   ``make passgate`` wrote no record. The sign-off configuration already
   set rshunt to 1e12 for every bench, but the configurations of the
   records (bench/passgate.toml, bench/crossings.toml, bench/records.toml)
   did not; they now take the same options, and every case found its
   operating point.

Crossings record that failed a bench it never ran
   ``make crossings`` runs seven benches, but its record script listed every
   bench of bench/crossings.toml, which also holds the headroom bench that
   the headroom attempts run at the crossings, and marked it failed with no
   run at each crossing. The script now reports the benches that the
   Makefile names. The same rerun found the rejection bench without an
   operating point at the ss, 1.4 V, 0 C, best-case-passives crossing, for
   the same reason as the pass-gate bench: the crossings' configuration
   lacked the sign-off's rshunt.

Planted input-pair fault no longer caught
   The low-rail bench refused a run whose power-good pin was low at its
   1.19 V rail. Once the pin also needed the output good, the swapped input
   pair (fault_input_pair) left the pin low, so the bench gave no value
   instead of a missed row, and CI failed the fault. The bench now checks
   the comparator's enable, which is what the 1.19 V case is about, and the
   faulted copy's output (0.00004 V at tt) misses vout_rail_119 again.

CI over 30 minutes with the rail-fall rows
   The first CI run of this landing took 43.6 minutes on a clean clone
   (specification rows 27.5 minutes, planted faults 15.6 minutes). The
   rail-fall bench (7.5 minutes a corner) was the last bench in the
   configuration, so it started after the 180 mismatch runs of ldo_dc, and
   its fault reran all eleven cases at every corner on both the clean and
   the faulted copy. The longest benches now come first, ldo_dc takes steps
   of at most 100 ns (its outputs moved by at most 0.5 uV against 20 ns, in
   half the time), and the fault runs only the rows' two 10 ns falls, still
   judged by railfall_vout_min.

Edge count that read 1e-16
   When the rail-fall bench began to count missing power-good edges as well
   as extra ones (abs of the difference), CI failed railfall_pg_glitches
   with 1.1e-16 edges at every corner: the count is rebuilt from a mean of
   the steps and came out a rounding error off a whole number, which the
   one-sided check had hidden. The count is now rounded before it is
   compared.

Run-down check that could not fail
   The rail-fall bench checked that the storage had run down with the
   rail's lowest value over the whole run, which includes the 0 V before
   the power-up. It now reads the lowest value after the source opens.

Loop sweep starting too close to the inversion limit
   The light range's dominant pole near 1 Hz put the phase at -85 degrees at
   10 Hz, 5 degrees from the extractor's limit. The sweep starts at 10 mHz.

Parameter expression with pi
   ngspice stopped on ``pi`` inside a ``.param`` expression of the match.
   The series loss is written as its value, 6.32 ohm.

Rail-rise step before power-good at slow
   The rail-rise bench first stepped the rail at 40 us, but the light
   range's power-good rose at 35 us at slow before the bias timer, too
   little room for the hold and the check before the step. The step is at
   50 us. A 50 ns ceiling on the time step gave the 10 ns light rise within
   0.1 mV of a 5 ns one in a third of the time.

Overload waveforms written at a coarse step
   The overload bench's 25 ns ceiling on the time step gave the same
   reaction within 5 ns as a 5 ns ceiling (slow, 3.0 V, all four cases) in
   less than half the time, so the coarser ceiling is kept; the waveforms
   are resampled at 5 ns for the window's measurement.

Model
-----

Output spread twice that of the mismatch samples
   The first model took the kit resistor's width deviation as an absolute
   0.01 um, which gave the 0.5 um sink degeneration resistors a 2% spread
   and the light range a 10.5 mV output sigma against about 5.7 mV from 30
   ldo_dc samples at tt. The kit's resistor model divides that deviation by
   the root of the length, and with its scaling the model gives 5.26 mV.

Planted cascode fault not caught by the rejection row
   The plan expected the folding cascodes cut to minimum length to fail the
   rejection row. On the extracted core the cut moves the rejection at
   100 kHz from 34.63 to 34.22 dB at tt, because the damping network and the
   loop, not the cascodes' output resistance, set it there. The fault stays
   in as a listed miss, and its second entry shows the model's rejection
   moving with the circuit.

Rejection lost through the reference
   With the reference current taken as ideal, the model read 1.7 dB more
   rejection at 100 kHz than the extracted core at tt after the rebudget,
   and 4.2 dB more at fast. The reference's own output moves with the rail:
   with that output held by 1 GH and 1 F, the extracted core's rejection
   rose by 2.8 dB at tt (a spot run on the rebudgeted core with the
   unmerged current limit of DR30). The model now takes the reference block by its
   terminal admittances at its own operating point.
