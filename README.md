# rhorail

rhorail is the power front end of a 915 MHz wake-up receiver on IHP SG13G2.
It turns incident RF at -6 dBm available into a regulated 1.0 V rail for the
baseband logic of a battery-free sensor radio. A four-stage cross-coupled
rectifier charges a 1 nF storage capacitor (VRECT, 1.4 to 3.0 V). A
beta-multiplier reference biases a power-good comparator and a capless
low-dropout regulator, which the comparator enables once VRECT passes 1.30 V
and disables below 1.10 V. The regulator has a light range (0 to 20 uA) and a
heavy range (0 to 200 uA), chosen by LIGHT. Its stability is shown by a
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

The figures below come from one whole run of the CI job on a clean clone with
an empty HOME (2026-12-25, commit 6507ff7), in which every regulator deck
simulated the extracted core (layout/core.tcl) and the other blocks their
schematics. The sign-off command's own table calls these rows "schematic",
although the core in each regulator deck is the extracted one (its netlist
holds the extraction's wiring capacitors). "Worst" is the worst value
over the corners that the row runs at, and for the output rows mean less or
plus three sigma of 30 mismatch samples at 1.4 and 3.0 V. Every row is met
(41 of 41). model_psrr is the model's rejection at 100 kHz against the
extracted core's at tt, the larger difference of the two loads. The run's
verdict was SIGNOFF OPEN, because the planted fault fault_cascode_length is
not caught by the rejection row (signoff/pending). The whole job took 22
minutes.

| Row | Limit | tt | Worst (where) | Netlist |
|---|---|---|---|---|
| rail_40u | at least 1.4 V | 2.817 | 2.569 (fast) | schematic |
| chain_typ | at least 0.96 and at most 1.04 V | 1.001 | 1.001 (tt) to 1.001 (tt) | extracted core |
| chain_corners | at least 0.96 and at most 1.04 V | 1.001 | 0.9996 (slow) to 1.001 (fast) | extracted core |
| vout_light_min | at least 0.96 V | - | 0.9853 (fast_vdd_3.0, 3 sigma of 30) | extracted core |
| vout_light_max | at most 1.04 V | - | 1.016 (fast_vdd_3.0, 3 sigma of 30) | extracted core |
| vout_heavy_min | at least 0.96 V | - | 0.9861 (fast_vdd_3.0, 3 sigma of 30) | extracted core |
| vout_heavy_max | at most 1.04 V | - | 1.016 (fast_vdd_3.0, 3 sigma of 30) | extracted core |
| pm_light_min_load | at least 50 deg | 63.5 | 62.99 (slow) | extracted core |
| pm_light_max_load | at least 50 deg | 88.34 | 87.12 (fast) | extracted core |
| pm_heavy_min_load | at least 50 deg | 59.96 | 59.96 (tt) | extracted core |
| pm_heavy_max_load | at least 50 deg | 88.64 | 85.21 (fast) | extracted core |
| gm_light_min_load | at least 10 dB | 27.61 | 26.92 (fast) | extracted core |
| gm_light_max_load | at least 10 dB | 32.06 | 32.06 (tt) | extracted core |
| gm_heavy_min_load | at least 10 dB | 30.61 | 29.09 (fast) | extracted core |
| gm_heavy_max_load | at least 10 dB | 29.27 | 29.19 (slow) | extracted core |
| psrr_100k | at least 26 dB | 34.63 | 33.18 (fast) | extracted core |
| droop | at most 120 mV | 60.77 | 64.03 (fast) | extracted core |
| iq_light | at most 4 uA | 3.809 | 3.809 (tt) | extracted core |
| iq_heavy | at most 25 uA | 20.86 | 20.86 (tt) | extracted core |
| pg_rise | at least 1.25 and at most 1.35 V | 1.304 | 1.296 (fast) to 1.311 (slow) | schematic |
| pg_hysteresis | at least 0.1 V | 0.2112 | 0.1968 (fast) | schematic |
| t_start | at most 20 us | 6.048 | 9.065 (slow) | extracted core |
| iref_start | at least 0.05 uA | 0.194 | 0.154 (slow) | schematic |
| model_psrr | at most 3 dB | 1.063 | 1.063 (tt) | model against extracted core |
| noise (stretch) | at most 300 uV | 224.1 | 250.3 (fast) | extracted core |
| rect_eff_peak (stretch) | at least 30 % | 57.88 | 57.88 (tt) | schematic |
| vout_rail_119 | at least 0.96 and at most 1.04 V | 1 | 1 (slow) to 1 (fast) | extracted core |
| toggle_to_light | at most 40 mV | 3.304, 3.379 | 6.582 (fast_vdd_3.0) | extracted core |
| toggle_to_heavy | at most 40 mV | 6.485, 5.654 | 12.04 (fast_vdd_1.4) | extracted core |
| toggle_heavy_load | at most 120 mV | 76.79, 73.52 | 77.56 (slow_vdd_1.4) | extracted core |
| step_light_overshoot | at most 20 % | 0.051 | 0.164 (slow) | extracted core |
| step_heavy_overshoot | at most 20 % | 0.900 | 1.863 (fast) | extracted core |
| lv_stress | at most 1.5 V | 1.04 | 1.04 (tt) | extracted core |
| psrr_100k_low_rail | at least 26 dB | 33.98 | 33.98 (tt_vdd_1.4) | extracted core |
| droop_low_rail | at most 120 mV | 61.82 | 66.48 (fast_vdd_1.4) | extracted core |
| pm_low_rail_light_0 | at least 50 deg | 64.1 | 64.1 (tt_vdd_1.4) | extracted core |
| gm_low_rail_light_0 | at least 10 dB | 27.41 | 25.39 (fast_vdd_1.4) | extracted core |
| pm_low_rail_light_max | at least 50 deg | 88.53 | 87.53 (fast_vdd_1.4) | extracted core |
| gm_low_rail_light_max | at least 10 dB | 32.74 | 32.03 (fast_vdd_1.4) | extracted core |
| pm_low_rail_heavy_0 | at least 50 deg | 60.06 | 60.06 (tt_vdd_1.4) | extracted core |
| gm_low_rail_heavy_0 | at least 10 dB | 30.48 | 28.61 (fast_vdd_1.4) | extracted core |
| pm_low_rail_heavy_max | at least 50 deg | 88.64 | 85.21 (fast_vdd_1.4) | extracted core |
| gm_low_rail_heavy_max | at least 10 dB | 29.13 | 29.13 (tt_vdd_1.4) | extracted core |

rail_40u is the rail at which the storage's charge rate at 40 uA falls to zero,
interpolated between two preset runs whose slopes have opposite signs and whose
means lie within 50 mV, found by a short search (design review DR20). It is
never extrapolated.

The cold start from an empty rail at tt (`make coldstart`, runs/coldstart.txt,
schematic): power-good at 19.9 us, VOUT at 0.95 V at 21.6 us, lowest VRECT
after power-good 1.408 V, final VOUT 1.0006 V.

## Commands

Run the whole chain at typical, from a 1.2 V preset rail with RF on, and print
the output voltage and the time at which power-good tripped:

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
| make coldstart | runs/coldstart.txt | cold start from an empty rail at tt |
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
