# rhorail

rhorail is the power front end of a 915 MHz wake-up receiver on IHP SG13G2.
It turns incident RF at -6 dBm available into a regulated 1.0 V rail for the
baseband logic of a battery-free sensor radio. A four-stage cross-coupled
rectifier charges a 1 nF storage capacitor (VRECT, 1.4 to 3.0 V). A
beta-multiplier reference biases a power-good comparator and a capless
low-dropout regulator, which the comparator enables once VRECT passes 1.32 V
and disables below 1.17 V. The power-good pin, which swings from 0 to VOUT,
rises once the output has stayed inside a window of about 0.94 to 1.07 V for
several microseconds, and falls with the enable or within a few hundred
nanoseconds of the output leaving 0.9 to 1.1 V. The regulator has a light
range (0 to 20 uA) and a heavy range (0 to 200 uA), chosen by LIGHT. Its stability is shown by a
loop-gain measurement that breaks the loop between the feedback divider and
the amplifier's input, and the extractor that reads it is part of the product.
The datasheet (doc/datasheet.rst) gives the pins, the operating conditions,
the electrical characteristics and a recipe for each load range.

```
  50 ohm balanced      board L-match         rect            VRECT (1 nF)
  source, -6 dBm  ---> L/2 + Q30 loss ---> 4 x CCDD ---+-------------+--------------+
                       shunt MIM                       |             |              |
                                                     ibias         pgood           ldo
                                                   beta mult.   divider + comp.  folded-cascode EA,
                                                   + start-up   + hysteresis     HV pass device,
                                                       |  IB_PG      |  PGOOD     cascode Miller Cc
                                                       +-----------> +----------> EN        |
                                                       +------------------------> IB_EA     +--> VOUT 1.0 V
                                                                        VREF 0.4 V -->  LIGHT -->
```

## Results

The figures below come from one whole run of the CI job on a clean clone of
commit 74ddb37 with an empty HOME (2026-12-26), in which every regulator deck
simulated the extracted core (layout/core.tcl) and the other blocks (rect,
ibias, pgood) their schematics; the sign-off command's own table calls these
rows "schematic" because those blocks are not drawn. "Worst" is the worst
value over the corners that the row runs at, and for the output rows mean less
or plus three sigma of 30 mismatch samples at 1.4 and 3.0 V. Every binding row
is met (the 56 items of the sign-off's spec check). Of the stretch rows, the aims of the rail-fall, rail-rise and
window rows and of the power-good reaction are missed (signoff/pending).
model_psrr is the model's rejection at 100 kHz against the extracted core's at
tt, the larger difference of the two loads. The run's verdict was
SIGNOFF OPEN, because the planted faults fault_cascode_length and
fault_reference_cap are not caught (signoff/pending).
The whole job took 46.7 minutes and 273 CPU-minutes (user and system) on
8 cores, with the cold-start and crossings records and other simulations
running beside it, so neither figure is that of an idle machine; the
specification rows took 37.5 minutes and the planted faults 8.5 minutes.

| Row | Limit | tt | Worst (where) | Verdict |
|---|---|---|---|---|
| rail_40u | at least 1.4 V | 2.817 | 2.5694 (fast) | met |
| chain_typ | at least 0.96 and at most 1.04 V | 0.9993 | 0.99929 (tt) | met |
| chain_corners | at least 0.96 and at most 1.04 V | 0.9993 | 0.99679 (slow) | met |
| vout_light_min | at least 0.96 V | - | 0.98223 (fast_vdd_3.0, 3 sigma of 30) | met |
| vout_light_max | at most 1.04 V | - | 1.0147 (fast_vdd_3.0, 3 sigma of 30) | met |
| vout_heavy_min | at least 0.96 V | - | 0.98966 (fast_vdd_3.0, 3 sigma of 30) | met |
| vout_heavy_max | at most 1.04 V | - | 1.0106 (fast_vdd_3.0, 3 sigma of 30) | met |
| pm_light_min_load | at least 50 deg | 63.47 | 62.953 (slow) | met |
| pm_light_max_load | at least 50 deg | 88.26 | 87.051 (fast) | met |
| pm_heavy_min_load | at least 50 deg | 59.6 | 59.598 (tt) | met |
| pm_heavy_max_load | at least 50 deg | 88.2 | 84.684 (fast) | met |
| gm_light_min_load | at least 10 dB | 27.64 | 27.093 (fast) | met |
| gm_light_max_load | at least 10 dB | 32.06 | 32.062 (tt) | met |
| gm_heavy_min_load | at least 10 dB | 31.29 | 29.841 (fast) | met |
| gm_heavy_max_load | at least 10 dB | 29.59 | 29.467 (slow) | met |
| psrr_100k | at least 26 dB | 38.73 | 36.909 (slow) | met |
| droop | at most 120 mV | 61.17 | 64.213 (fast) | met |
| iq_light | at most 4 uA | 3.828 | 3.8282 (tt) | met |
| iq_heavy | at most 25 uA | 20.88 | 20.884 (tt) | met |
| pg_rise | at least 1.25 and at most 1.35 V | 1.317 | 1.3197 (slow) | met |
| pg_hysteresis | at least 0.1 V | 0.1424 | 0.13507 (fast) | met |
| t_start | at most 20 us | 5.254 | 7.6651 (slow) | met |
| iref_start | at least 0.05 uA | 0.194 | 0.15405 (slow) | met |
| model_psrr | at most 3 dB | 1.414 | 1.414 (tt) | met |
| noise (stretch) | at most 300 uV | 221.4 | 244.8 (fast) | met |
| rect_eff_peak (stretch) | at least 30 % | 57.88 | 57.881 (tt) | met |
| vout_rail_119 | at least 0.96 and at most 1.04 V | 1 | 1.0003 (fast) | met |
| toggle_to_light | at most 40 mV | - | 5.7343 (fast_vdd_3.0) | met |
| toggle_to_heavy | at most 40 mV | - | 14.151 (fast_vdd_1.4) | met |
| toggle_heavy_load | at most 120 mV | - | 77.686 (slow_vdd_1.4) | met |
| step_light_overshoot | at most 20 % | 0.04899 | 0.1601 (slow) | met |
| step_heavy_overshoot | at most 20 % | 0.9412 | 1.951 (fast) | met |
| lv_stress | at most 1.5 V | 1.112 | 1.1423 (slow) | met |
| railfall_vout_min | at least 0.9 V | 0.9335 | 0.93217 (fast) | met |
| railfall_vout_max | at most 1.1 V | 1.005 | 1.0671 (fast) | met |
| railfall_vout_min_aim (stretch) | at least 0.95 V | 0.9335 | 0.93217 (fast) | missed |
| railfall_vout_max_aim (stretch) | at most 1.05 V | 1.005 | 1.0671 (fast) | missed |
| railfall_recover | at most 20 us | 1.039 | 1.1861 (slow) | met |
| railfall_pg_glitches | at most 0 edges | 0 | 0 (tt) | met |
| railrise_vout_min | at least 0.9 V | 0.9817 | 0.98172 (tt) | met |
| railrise_vout_max | at most 1.1 V | 1.061 | 1.0633 (fast) | met |
| railrise_vout_max_aim (stretch) | at most 1.05 V | 1.061 | 1.0633 (fast) | missed |
| railrise_recover | at most 20 us | 1.179 | 1.1789 (tt) | met |
| railrise_recover_aim (stretch) | at most 5 us | 1.179 | 1.1789 (tt) | met |
| railrise_pg_edges | at most 0 edges | 0 | 0 (tt) | met |
| powerup_vout_min | at least 0.9 V | - | 0.98861 (fast_vdd_3.0) | met |
| powerup_vout_max | at most 1.1 V | - | 1.0051 (fast_vdd_1.4) | met |
| powerup_pg_edges | at most 0 edges | - | 0 (tt_vdd_1.4) | met |
| bok_early | at most 100 ns | 33.8 | 46.9 (fast) | met |
| window_vout_min | at least 0.9 V | - | 0.90036 (slow_vdd_1.8) | met |
| window_vout_max | at most 1.1 V | - | 1.0912 (fast_vdd_1.8) | met |
| window_vout_min_aim (stretch) | at least 0.95 V | - | 0.90036 (slow_vdd_1.8) | missed |
| window_vout_max_aim (stretch) | at most 1.05 V | - | 1.0912 (fast_vdd_1.8) | missed |
| pg_reaction | at most 0.5 us | - | 0.31 (fast_vdd_3.0) | met |
| pg_reaction_aim (stretch) | at most 0.2 us | - | 0.31 (fast_vdd_3.0) | missed |
| psrr_100k_low_rail | at least 26 dB | - | 37.466 (tt_vdd_1.4) | met |
| droop_low_rail | at most 120 mV | - | 66.592 (fast_vdd_1.4) | met |
| pm_low_rail_light_0 | at least 50 deg | - | 64.069 (tt_vdd_1.4) | met |
| gm_low_rail_light_0 | at least 10 dB | - | 25.57 (fast_vdd_1.4) | met |
| pm_low_rail_light_max | at least 50 deg | - | 87.459 (fast_vdd_1.4) | met |
| gm_low_rail_light_max | at least 10 dB | - | 32.023 (fast_vdd_1.4) | met |
| pm_low_rail_heavy_0 | at least 50 deg | - | 59.712 (tt_vdd_1.4) | met |
| gm_low_rail_heavy_0 | at least 10 dB | - | 29.337 (fast_vdd_1.4) | met |
| pm_low_rail_heavy_max | at least 50 deg | - | 84.744 (fast_vdd_1.4) | met |
| gm_low_rail_heavy_max | at least 10 dB | - | 29.425 (tt_vdd_1.4) | met |

Wall time of each bench in that run, the slowest corner, with the benches
sharing the 8 cores and, beside the CI job, the cold-start and crossings
records running niced: chain 795 s, railfall 662 s, model 310 s, rect 295 s,
loop 254 s, noise 176 s, powerup 173 s, overload 162 s, psrr 158 s, loadstep
153 s, iq 100 s, railrise 76 s, range_toggle 75 s, startup 74 s, stress 70 s,
one ldo_dc mismatch sample 63 s, rect_eff 48 s, lowrail 48 s, droop 34 s,
bias_start 12 s, pgood 2 s. chain, railfall and model took more than a quarter
of their time-outs in this loaded run (421, 423 and 179 s in the previous
landing's idle run); no idle run was made on this landing.

rail_40u is the rail at which the storage's charge rate at 40 uA falls to zero,
interpolated between two preset runs whose slopes have opposite signs and whose
means lie within 50 mV, found by a short search (design review DR20). It is
never extrapolated.

The cold start from an empty rail (`make coldstart`, runs/coldstart.txt,
extracted core): the enable rises at 18.5 / 23.1 / 15.0 us (tt / slow / fast),
VOUT reaches 0.95 V at 21.4 / 27.9 / 16.9 us, power-good rises at 32.9 /
44.4 / 24.2 us and VOUT ends at 1.0005 / 1.0004 / 1.0008 V; the lowest VRECT
after the enable is 1.362 to 1.366 V. The three corners ran side by side on
a machine running other simulations as well.

## Commands

Run the whole chain at typical, from a 1.2 V preset rail with RF on, and print
the time at which the power-good comparator's enable rose, the lowest rail
after it and the output voltage; it prints a line for each simulated
microsecond while it runs and ends 5 us after the enable rises (6.3 minutes
on one core in the CI run above):

    make chain

Run the tests (pytest, then `signoff run` whole on each configuration in
signoff/, then the list of open items):

    make test

Both commands set up their own Python environment under build/ first, and
`make test` draws the regulator core before it runs sign-off. `make layout`
draws the core alone (build/layout/ldo_core.gds), `make layout-png`
redraws its picture in doc/, and `make datasheet` redraws the datasheet's
curves in doc/ from fresh bench runs at tt. `make model-check` runs the model
at tt and fails when its rejection has moved from runs/model.txt, which a
planted fault uses to show that the model follows the circuit.

Runs too long or too special for CI write committed records under runs/:

| Target | Record | What it runs |
|---|---|---|
| make coldstart | runs/coldstart.txt | cold start from an empty rail at every corner, to the power-good pin |
| make railfall-stress | runs/railfall_stress.txt | rail falls in 100 ns and 1 ms, run-downs at 600 uA and 20 uA, falls below the operating range, every corner |
| make headroom | runs/headroom.txt | VDS against saturation voltage of every core device at 1.4 V, ss, 0 C |
| make passgate | runs/passgate.txt | loop broken at the pass gate by double injection, every corner and range |
| make loop-crosscheck | runs/loop_crosscheck.txt | the margin rows' break against double injection at tt and slow |
| make crossings | runs/crossings.txt | each block's shortest bench at the crossings of process, temperature, rail and passives |
| make rail-light | runs/rail_light.txt | the rectifier's rail into 1 uA at every corner |
| make model-record | runs/model.txt | the model against the extracted core at every corner, and its output band against 30 ldo_dc samples at tt |

runs/headroom_attempts.txt and runs/overload_attempts.txt keep the steps
tried on design review DR29 (headroom at the crossings) and DR28 (overload
release), each with the commands that made its figures.

## Tools

The project needs ngspice and Magic with the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout's Python module (in the interpreter named by
`$PYTHON_EXE`), GNU make, Python 3 with venv, and the sign-off command `signoff`, which judges every
figure against the specification. Only its last line `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failed item is listed in signoff/pending,
which is the one list of what is not met or not built yet.

## Layout of the repository

| Path | Content |
|---|---|
| spice/ | one hand-written subcircuit per block (rect, ibias, pgood, ldo_core, ldo, rhorail) and the board model match915 |
| bench/ | plain ngspice testbenches, one per figure group, their search scripts and the generators of the headroom and stress decks |
| layout/ | the Magic script that draws the regulator core, the resistor implant-block step and the picture script |
| python/rhorail/ | the regulator model, the loop-gain extractor, the double-injection formula, the rectifier's bracket search, the load-step measurement and the datasheet's plots |
| tests/ | pytest tests of the Python code, and planted faults under tests/faults/; test inputs the project writes go in tests/cases/ |
| signoff/ | the sign-off configurations (models, and the drawn core), the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and the core's layout |
| runs/ | committed records of long runs |
