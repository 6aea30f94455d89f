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

RESULTS_TABLE

## Commands

Run the whole chain at typical, from a 1.2 V preset rail with RF on, and print
the output voltage and the time at which power-good tripped:

    make chain

Run the tests (pytest, then `signoff run` whole on each configuration in
signoff/, then the list of open items):

    make test

Both commands set up their own Python environment under build/ first. The
cold start from an empty rail is `make coldstart`, which rewrites
runs/coldstart.txt.

## Tools

The project needs ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, GNU make,
Python 3 with venv, and the sign-off command `signoff`, which judges every
figure against the specification. Only its last line `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failed item is listed in signoff/pending,
which is the one list of what is not met or not built yet.

## Layout of the repository

| Path | Content |
|---|---|
| spice/ | one hand-written subcircuit per block (rect, ibias, pgood, ldo_core, ldo, rhorail) and the board model match915 |
| bench/ | plain ngspice testbenches, one per figure group |
| python/rhorail/ | the loop-gain extractor and the rectifier's zero-slope arithmetic |
| tests/ | pytest tests of the Python code; test inputs the project writes go in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
| runs/ | committed records of long runs |
