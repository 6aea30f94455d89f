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

Every figure below comes from one whole `signoff run signoff/rhorail.toml` on a
clean clone with an empty HOME (the CI job, 2026-12-25, 12.0 minutes on 8
cores), simulated on the schematic with estimated wire loads; nothing is from an
extracted layout or from the model yet. "tt" is the typical corner (1.8 V rail
unless a rail is named); "Worst" is the worst value over the three corners and,
for the output rows, over 30 mismatch samples at each rail end (mean less or
plus three sigma). The low-rail rows run at tt and fast only, since the slow
corner's rail is 1.4 V already. Rows missed at slow are listed in
signoff/pending with their figures.

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| rail_40u: Rectified rail into 40 uA at -6 dBm available, steady state from a preset 1 nF storage capacitor | at least 1.4 V | 6.745 | 4.1873 (fast) | met |
| chain_typ: Whole chain at typical: RF in, power-good trips, output regulates | at least 0.96, at most 1.04 V | 1.001 | 1.0006 (tt) | met |
| chain_corners: Whole chain at every corner: RF in, power-good trips, output regulates | at least 0.96, at most 1.04 V | 1.001 | 1.0009 (fast) | met |
| vout_light_min: Output, light range, 0 to 20 uA, lowest over rail and load | at least 0.96 V | 0.9815 to 1.019 (3 sigma of 30 samples, 1.4 and 3.0 V) | 0.98113 (slow vdd=1.4, 3sigma of 30 samples) | met |
| vout_light_max: Output, light range, 0 to 20 uA, highest over rail and load | at most 1.04 V | 0.9815 to 1.019 (3 sigma of 30 samples, 1.4 and 3.0 V) | 1.0192 (slow vdd=1.4, 3sigma of 30 samples) | met |
| vout_heavy_min: Output, heavy range, 0 to 200 uA, lowest over rail and load | at least 0.96 V | 0.9888 to 1.014 (3 sigma of 30 samples, 1.4 and 3.0 V) | 0.98828 (fast vdd=1.4, 3sigma of 30 samples) | met |
| vout_heavy_max: Output, heavy range, 0 to 200 uA, highest over rail and load | at most 1.04 V | 0.9892 to 1.014 (3 sigma of 30 samples, 1.4 and 3.0 V) | 1.0165 (slow vdd=1.4, 3sigma of 30 samples) | met |
| pm_light_min_load: Phase margin, light range, divider-only load | at least 50 deg | 85.68 | 84.732 (fast) | met |
| pm_light_max_load: Phase margin, light range, 20 uA load | at least 50 deg | 88.3 | 88.083 (fast) | met |
| pm_heavy_min_load: Phase margin, heavy range, divider-only load | at least 50 deg | 73.75 | 70.5 (slow) | met |
| pm_heavy_max_load: Phase margin, heavy range, 200 uA load | at least 50 deg | 78.03 | 73.941 (slow) | met |
| gm_light_min_load: Gain margin, light range, divider-only load | at least 10 dB | 20.25 | 19.54 (fast) | met |
| gm_light_max_load: Gain margin, light range, 20 uA load | at least 10 dB | 28.02 | 26.802 (fast) | met |
| gm_heavy_min_load: Gain margin, heavy range, divider-only load | at least 10 dB | 24.19 | 21.731 (fast) | met |
| gm_heavy_max_load: Gain margin, heavy range, 200 uA load | at least 10 dB | 25.32 | 25.319 (tt) | met |
| psrr_100k: Rail ripple rejection at 100 kHz, heavy range, worst of divider-only and 200 uA load | at least 26 dB | 48.25 | 23.628 (slow) | missed |
| droop: Droop for a 10 to 150 uA step with 1 ns edges into 100 pF, heavy range | at most 120 mV | 30.92 | 32.88 (slow) | met |
| iq_light: Quiescent current from the rail, light range | at most 4 uA | 3.645 | 3.645 (tt) | met |
| iq_heavy: Quiescent current from the rail, heavy range | at most 25 uA | 20.69 | 20.69 (tt) | met |
| pg_rise: Power-good rising threshold on a slow rail ramp | at least 1.25, at most 1.35 V | 1.304 | 1.3106 (slow) | met |
| pg_hysteresis: Power-good hysteresis, rising less falling threshold | at least 0.1 V | 0.2112 | 0.19678 (fast) | met |
| t_start: Time from a bench rail step to 1.8 V until the output reaches 0.95 V | at most 20 us | 3.754 | 4.9274 (slow) | met |
| iref_start: Reference current after a slow rail ramp and after a fast step, the smaller | at least 0.05 uA | 0.194 | 0.15405 (slow) | met |
| model_psrr: Model rejection at 100 kHz against the transistors, heavy range, magnitude of the difference | at most 3 dB | - | - | not measured |
| noise: Output noise, 1 kHz to 10 MHz, heavy range, estimate from .noise | at most 300 uV | 275.2 | 354.42 (slow) | missed (stretch) |
| rect_eff_peak: Peak rectifier efficiency over load at -6 dBm available, dc output over available power | at least 30 % | 57.88 | 57.881 (tt) | met (stretch) |
| vout_rail_119: Output at a 1.19 V rail after power-good, heavy range, 10 uA, the lowest rail the trip dip leaves | at least 0.96, at most 1.04 V | 1.003 | 1.0045 (fast) | met |
| toggle_to_light: Output excursion when LIGHT rises in regulation, no load | at most 40 mV | 30.59 (vdd=1.4), 12.34 (vdd=3.0) | 30.592 (tt vdd=1.4) | met |
| toggle_to_heavy: Output excursion when LIGHT falls in regulation, no load | at most 40 mV | 16.54 (vdd=1.4), 17.25 (vdd=3.0) | 24.556 (fast vdd=3.0) | met |
| toggle_heavy_load: Droop for a 0 to 150 uA step 1 us after LIGHT falls | at most 120 mV | 36.65 (vdd=1.4), 35.02 (vdd=3.0) | 38.525 (fast vdd=1.4) | met |
| psrr_100k_low_rail: Rail ripple rejection at 100 kHz at a 1.4 V rail, heavy range, worst of divider-only and 200 uA load | at least 26 dB | 39.33 (vdd=1.4) | 39.326 (tt vdd=1.4) | met |
| droop_low_rail: Droop for a 10 to 150 uA step at a 1.4 V rail, heavy range | at most 120 mV | 32.19 (vdd=1.4) | 33.555 (fast vdd=1.4) | met |
| pm_low_rail_light_0: Phase margin at a 1.4 V rail, light range, divider-only load | at least 50 deg | 85.83 (vdd=1.4) | 85.252 (fast vdd=1.4) | met |
| gm_low_rail_light_0: Gain margin at a 1.4 V rail, light range, divider-only load | at least 10 dB | 20.38 (vdd=1.4) | 19.542 (fast vdd=1.4) | met |
| pm_low_rail_light_max: Phase margin at a 1.4 V rail, light range, 20 uA load | at least 50 deg | 88.46 (vdd=1.4) | 88.331 (fast vdd=1.4) | met |
| gm_low_rail_light_max: Gain margin at a 1.4 V rail, light range, 20 uA load | at least 10 dB | 27.58 (vdd=1.4) | 26.11 (fast vdd=1.4) | met |
| pm_low_rail_heavy_0: Phase margin at a 1.4 V rail, heavy range, divider-only load | at least 50 deg | 73.09 (vdd=1.4) | 73.091 (tt vdd=1.4) | met |
| gm_low_rail_heavy_0: Gain margin at a 1.4 V rail, heavy range, divider-only load | at least 10 dB | 24.02 (vdd=1.4) | 21.423 (fast vdd=1.4) | met |
| pm_low_rail_heavy_max: Phase margin at a 1.4 V rail, heavy range, 200 uA load | at least 50 deg | 77.29 (vdd=1.4) | 77.288 (tt vdd=1.4) | met |
| gm_low_rail_heavy_max: Gain margin at a 1.4 V rail, heavy range, 200 uA load | at least 10 dB | 28.72 (vdd=1.4) | 28.718 (tt vdd=1.4) | met |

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
draws the core alone (build/layout/ldo_core.gds), and `make layout-png`
redraws its picture in doc/.

Runs too long or too special for CI write committed records under runs/:

| Target | Record | What it runs |
|---|---|---|
| make coldstart | runs/coldstart.txt | cold start from an empty rail at tt |
| make headroom | runs/headroom.txt | VDS against saturation voltage of every core device at 1.4 V, ss, 0 C |
| make passgate | runs/passgate.txt | loop broken at the pass gate by double injection, every corner and range |
| make loop-crosscheck | runs/loop_crosscheck.txt | the margin rows' break against double injection at tt and slow |
| make crossings | runs/crossings.txt | each block's shortest bench at the crossings of process, temperature, rail and passives |
| make rail-light | runs/rail_light.txt | the rectifier's rail into 1 uA at every corner |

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
| python/rhorail/ | the loop-gain extractor, the double-injection formula, the rectifier's bracket search and the load-step measurement |
| tests/ | pytest tests of the Python code, and planted faults under tests/faults/; test inputs the project writes go in tests/cases/ |
| signoff/ | the sign-off configurations (models, and the drawn core), the locked limits and the pending list |
| doc/ | design review, design failures and the core's layout |
| runs/ | committed records of long runs |
