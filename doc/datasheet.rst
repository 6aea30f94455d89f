rhorail datasheet
=================

rhorail is the power front end of a battery-free 915 MHz wake-up receiver on
IHP SG13G2. It rectifies RF at -6 dBm available into a 1 nF storage capacitor
and regulates the stored rail (VRECT, 1.4 to 3.0 V) to a 1.0 V logic supply
(VOUT) without an external output capacitor. The regulator has a light range
for up to 20 uA at 3.8 uA of quiescent current and a heavy range for up to
200 uA. A power-good comparator enables the regulator once the rail passes
1.317 V and disables it below 1.174 V. The PGOOD pin, in the output's domain,
rises once the output has stayed inside its window for several microseconds
after that, and falls within a few hundred nanoseconds when the output leaves
it.

The IP contains five blocks: a four-stage cross-coupled differential-drive
rectifier (rect), a beta-multiplier current reference with its own start-up
leg (ibias), the power-good comparator with hysteresis (pgood), and the
regulator (ldo) around its drawn core (ldo_core), which holds a folded-cascode
error amplifier with a PMOS input pair, a thick-oxide PMOS pass device and
cascode Miller compensation. The board carries a balanced L-match with an
inductor of Q = 30.

Block diagram
-------------

::

    50 ohm balanced   board L-match        rect              VRECT (1 nF storage)
    -6 dBm  -------> L/2 + Q30 loss -----> 4 x CCDD ----+------------+---------------+
                     shunt MIM                          |            |               |
                                                      ibias        pgood            ldo
                                                   beta mult.   divider, comp.   folded-cascode EA,
                                                   + start-up   + hysteresis     HV pass device,
                                                        | IB_PG, BOK | EN        cascode Miller Cc,
                                                        +----------> +---------> EN       output-good + hold
                                                        +----------------------> IB_EA    +--> VOUT 1.0 V
                                                                     VREF 0.4 V -->  LIGHT -->   +--> PGOOD

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 60

   * - Pin
     - Direction
     - Level
     - Function
   * - RFP, RFN
     - input
     - RF
     - Balanced rectifier input from the board L-match. RFP and RFN swing in
       antiphase about VSS.
   * - VRECT
     - supply
     - 0 to 3.0 V
     - Harvested rail. Holds the 1 nF storage capacitor (kit MIM, on chip).
   * - VOUT
     - output
     - 1.0 V
     - Regulated rail for the baseband logic. Up to 20 uA (light range) or
       200 uA (heavy range) into 100 pF.
   * - VREF
     - input
     - 0.4 V
     - Reference, driven through 10 kohm. It drives gates only.
   * - LIGHT
     - input
     - 0 or VOUT
     - High selects the light range. Low, and an unpowered driver, select the
       heavy range.
   * - PGOOD
     - output
     - 0 or VOUT
     - Power-good, driven from VOUT by a thick-oxide inverter. A rail
       that collapses to 0 V leaves it following VOUT down (design review
       DR62). High while the enable is high
       and VOUT has stayed inside the window of about 0.94 to 1.07 V for the
       hold time (7 us at fast to 17 us at slow). Low within the reaction
       time when VOUT leaves 0.9 to 1.1 V, and at once when the enable
       falls. It counts as high above half of VOUT. The regulator's enable
       is internal.
   * - VSS
     - ground
     - 0
     - Substrate and return.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Rail VRECT in regulation (V)
     - 1.4
     - 1.8
     - 3.0
   * - Temperature (C)
     - 0
     - 27
     - 70
   * - RF power available at 915 MHz, 50 ohm balanced source (dBm)
     -
     - -6
     -
   * - Load current, light range (uA)
     - 0
     -
     - 20
   * - Load current, heavy range (uA)
     - 0
     -
     - 200
   * - Load capacitance on VOUT (pF)
     -
     - 100
     -
   * - VREF through 10 kohm (V)
     -
     - 0.4
     -
   * - LIGHT high level (V)
     - 0.96
     - 1.0
     - 1.04

The corners are tt (tt, 1.8 V, 27 C, typical passives), slow (ss, 1.4 V, 0 C,
worst-case passives) and fast (ff, 3.0 V, 70 C, best-case passives).

Electrical characteristics
--------------------------

Every figure below comes from the CI run named in the README's results table
(the power-good hold time from ``make coldstart``, runs/coldstart.txt), in
which the regulator decks simulated the extracted core (layout/core.tcl) and
the other blocks their schematics. Output figures are the mean less or
plus three sigma of 30 mismatch samples at 1.4 and 3.0 V. Model figures come
from ``make model-record`` (runs/model.txt).

.. list-table::
   :header-rows: 1
   :widths: 34 26 10 10 10 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Source
   * - Rectified rail (V)
     - 40 uA, -6 dBm
     - 2.569
     - 2.817
     - 2.963
     - schematic
   * - Peak rectifier efficiency (%)
     - -6 dBm, tt
     -
     - 57.9
     -
     - schematic
   * - Enable rising threshold (V)
     - rail ramp, EN of the comparator
     - 1.313
     - 1.317
     - 1.320
     - schematic
   * - Enable hysteresis (V)
     - rail ramp, EN of the comparator
     - 0.135
     - 0.142
     -
     - schematic
   * - Power-good hold after the output is good (us)
     - cold start, fast / tt / slow
     - 7.3
     - 11.5
     - 16.5
     - extracted core
   * - Output while PGOOD is high (V)
     - rail falls 3.0 to 1.4 V in 10 ns to 4 us, 200 uA run-down, power-ups
     - 0.932
     -
     - 1.067
     - extracted core
   * - Output while PGOOD is high (V)
     - 10 us short of VOUT and 10 us at three times the range's maximum,
       released, 1.8 and 3.0 V, outside the reaction time
     - 0.900
     -
     - 1.091
     - extracted core
   * - PGOOD reaction (us)
     - from VOUT leaving 0.9 to 1.1 V to PGOOD low, same cases
     -
     -
     - 0.31
     - extracted core
   * - Output while PGOOD is high (V)
     - rail steps from 1.4 to 3.0 V in 10 ns and 1 us
     - 0.982
     -
     - 1.063
     - extracted core
   * - Output while PGOOD is high (V)
     - power-ups onto 1.4 and 3.0 V in 10 ns and at 1 V/us
     - 0.989
     -
     - 1.005
     - extracted core
   * - Output back within 0.96 to 1.04 V after a fall (us)
     - from the rail settling at 1.4 V
     -
     -
     - 2.7
     - extracted core
   * - Bias-ready flag ahead of the amplifier's bias (ns)
     - rail step to the corner's rail in 10 ns
     -
     -
     - 46.9
     - schematic
   * - Output, light range (V)
     - 0 to 20 uA, 1.4 to 3.0 V
     - 0.9822
     -
     - 1.0171
     - extracted core
   * - Output, heavy range (V)
     - 0 to 200 uA, 1.4 to 3.0 V
     - 0.9876
     -
     - 1.0133
     - extracted core
   * - Quiescent current, light range (uA)
     - tt
     -
     - 3.83
     -
     - extracted core
   * - Quiescent current, heavy range (uA)
     - tt
     -
     - 20.9
     -
     - extracted core
   * - Phase margin (deg)
     - each range, divider-only and full load, 1.4 V to the corner's rail
     - 59.9
     -
     -
     - extracted core
   * - Gain margin (dB)
     - each range, divider-only and full load, 1.4 V to the corner's rail
     - 25.3
     -
     -
     - extracted core
   * - Rail rejection at 100 kHz (dB)
     - heavy range, divider-only and 200 uA
     - 35.1
     - 36.7
     -
     - extracted core
   * - Rail rejection at 100 kHz (dB)
     - heavy range, tt
     -
     - 35.6
     -
     - model
   * - Droop (mV)
     - 10 to 150 uA in 1 ns, heavy range
     -
     - 61.0
     - 66.7
     - extracted core
   * - Output at 0.95 V after a rail step to 1.8 V (us)
     - either range
     -
     - 4.9
     - 8.2
     - extracted core
   * - Output noise, 1 kHz to 10 MHz (uV rms)
     - heavy range, estimate from .noise
     -
     - 221
     - 244
     - extracted core
   * - Output excursion on a range change (mV)
     - no load, 1.4 and 3.0 V
     -
     -
     - 11.9
     - extracted core
   * - Droop 1 us after LIGHT falls (mV)
     - 0 to 150 uA step
     -
     -
     - 77.6
     - extracted core

Using the regulator
-------------------

Light range
~~~~~~~~~~~

Drive LIGHT high from logic supplied by VOUT. The amplifier then runs on a
0.3 uA tail with 5 pF of compensation and the whole IP draws 3.8 uA at tt with
no load. Loads up to 20 uA are served. The output stays within 0.982 and
1.017 V over rail, load and mismatch at three sigma. The light range's
bandwidth is about a tenth of the heavy range's, so load steps of more than a
few microamperes belong in the heavy range.

Heavy range
~~~~~~~~~~~

Drive LIGHT low, wait at least 1 us, then apply loads above 20 uA. The tail
rises to 2 uA, the compensation falls to 2.7 pF, a 125 kohm bleeder holds 8 uA
on the output and the whole IP draws 20.9 uA at tt. A 10 to 150 uA load step
with 1 ns edges into 100 pF dips the output by at most 67 mV. A 0 to 150 uA
step 1 us after LIGHT falls dips it by at most 78 mV.

Changing range in regulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The range can change at any time while the output regulates. The switched
compensation plates are parked on a replica of the folding node while they are
out, so reconnecting them moves the output by at most 6.4 mV (to light) and
13.1 mV (to heavy) with no load.

Start-up and power-good
~~~~~~~~~~~~~~~~~~~~~~~

The reference's bias-ready flag (BOK) reads a copy of the reference's own
branch current, so it is low while the reference is stopped, whatever the
rail does. The comparator's enable (EN, internal) rises when BOK is high and
VRECT passes 1.317 V (1.313 to 1.320 V over the corners), and falls
0.142 V lower or when BOK falls. EN starts the regulator once the core's
bias lines are up, because a pass device released onto half-charged bias
lines overshoots and leaves the output about 50 mV low for tens of
microseconds (design review DR49). A 0.29 pF capacitor charged from a copy
of the reference current stands for their charge, and the pass device is
released when it passes an inverter's threshold. Until then 0.4 of the
core's reference current is fed back onto IB_EA, which raises every bias
current of the core by two thirds and shortens the wait by 40%. The timer
starts with the reference, so an enable that comes later is not delayed.
The regulator then holds the heavy range, with its bleeder, until the output
has been good for the power-good hold time whatever LIGHT says, so that the
first ramp is fast and the light range takes over a settled output. After a
rail step to 1.8 V the output reaches 0.95 V within 7.7 us at every corner.
From an empty storage onto a rail of 1.4 or 3.0 V, stepped in 10 ns or
ramped at 1 V/us, PGOOD rises once in either range and VOUT stays within
0.987 and 1.005 V while it is high (powerup bench, divider-only and 1 uA or
20 uA loads, extracted core, every corner).

The PGOOD pin rises only once EN is high and an output-good detector on the
feedback divider has seen VOUT inside its window for its hold time. The
window runs from 0.937 to 1.068 V at tt (0.928 to 0.944 V and 1.064 to
1.070 V over the corners; the window bench, which pushes VOUT up and pulls
it down slowly, extracted core). The pin falls with EN at once, and within
the reaction time when VOUT leaves 0.9 to 1.1 V, through one inverter that
bypasses the hold. The window's two sides share the detector's 50 nA tail
and compare its branches by width ratio. The
pin is driven from VOUT by a thick-oxide inverter whose gates take the
VRECT-domain request, so it swings 0 to VOUT.
The hold time is a 25 nA current charging 0.48 pF:
7.3 us at fast, 11.5 us at tt and 16.5 us at slow in the cold start below,
from the output reaching 0.95 V to the pin.
From an empty storage the enable rises at 18.5, 23.1 and 15.0 us, the output
reaches 0.95 V at 21.4, 27.9 and 16.9 us and PGOOD rises at 32.9, 44.4 and
24.2 us (tt, slow, fast;
``make coldstart``, runs/coldstart.txt, extracted core). Charging the 100 pF
output costs about 100 pC, which the 1 nF storage must supply, so the rail
dips by about 0.1 V when the regulator starts.

Rail falls
~~~~~~~~~~

On a battery-free radio the rail falls whenever RF fades or the logic draws a
burst. The reference's gate lines are held to their own rails by 0.5 pF each,
and the amplifier's bias line to the rail and the gate of its cascode bias
sinks to ground; before these, a 10 ns fall stopped every bias current
(design review DR32). The rail-fall bench
feeds the rail through 50 ohm onto the 1 nF storage, with 1 uA in the light
range or 20 uA in the heavy range, and counts the pin's edges. On the
extracted core, at every corner:

* Falls from 3.0 to 1.4 V in 10 ns, 1 us and 4 us: PGOOD stays high and VOUT
  stays within 0.932 to 1.067 V. The extremes come from the
  heavy range's 10 ns fall; the light range stays above 0.960 V. VOUT
  is back within 0.96 to 1.04 V at most 1.2 us after the rail settles.
* The storage alone running down from 1.8 V at 200 uA: PGOOD falls while
  VOUT is still above 0.935 V.
* Power-ups from 0 to 1.8 V at 1 V/us and at 1 V/ms, in either range: PGOOD
  rises once, with VOUT in its band.

Slower and harder cases (``make railfall-stress``, runs/railfall_stress.txt,
extracted core): falls in 100 ns and 1 ms keep VOUT within 0.933 and
1.056 V; the storage running down at 600 uA, three times the heavy range's
maximum, leaves VOUT at 0.82 to 0.83 V before PGOOD falls; a fall to 0.9 V in
1 us, below the operating range, leaves it at 0.86 to 0.88 V in the heavy
range (0.97 V in the light range). In these the output falls with the rail
at 0.6 and 2.1 V/us, faster than the window's reaction. In every case the
pin gives only the edges expected (it stays high through the falls to 1.4 V
and falls once in the others), and VOUT never passes 1.056 V while PGOOD is
high.

Power-good recipe
~~~~~~~~~~~~~~~~~

* Treat PGOOD as the only sign that VOUT is usable. Start the logic on its
  rise, not on a time after RF appears: the pin already waits for the output
  to have been good for its hold time.
* Keep the logic in the light range, or below 20 uA, until PGOOD is high;
  change range only while it is high, and apply loads above 20 uA at least
  1 us after LIGHT falls.
* Read PGOOD with logic supplied from VOUT. The pin swings 0 to VOUT.
* On the fall of PGOOD, stop at once: it falls before VOUT leaves 0.9 V for
  storage run-downs up to 200 uA and rail falls down to 1.4 V, and at most
  0.31 us after VOUT leaves 0.9 to 1.1 V on a short or an overload.
* After PGOOD falls, wait for its next rise; it does not rise again until
  VOUT has been back inside its window for the hold time.

Storage, match and reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 1 nF storage is a kit MIM capacitor on chip. The rectifier needs the
board's balanced L-match (the inductor split into two halves, each with the
series loss of Q = 30 at 915 MHz, and a shunt MIM across RFP and RFN). VREF
must come through about 10 kohm from a 0.4 V source and drives gates only.

Curves
------

The curves are generated by ``make datasheet`` (python/rhorail/datasheet.py)
from its own bench runs at tt, 1.8 V and 27 C. The regulator's curves come from
the extracted core with the reference and power-good schematics, the
rectifier's from its schematic.

.. image:: datasheet_rejection.png
   :width: 80%

Rail rejection of the heavy range. Up to 100 kHz the model reads about 1 dB
less than the extracted core, and above it follows the core within about
1.5 dB: both have their least rejection near 350 kHz and a narrow peak near
1.3 MHz.

.. image:: datasheet_noise.png
   :width: 80%

Output noise density of the heavy range, the model against .noise. Integrated
from 1 kHz to 10 MHz, .noise gives 214 uV (divider-only) and 221 uV (200 uA),
and the model 214 and 221 uV.

.. image:: datasheet_loop.png
   :width: 80%

Loop gain broken between FB and FBIN in each range, divider-only and full load.

.. image:: datasheet_load.png
   :width: 80%

Output against load, mismatch-free. The light range moves 0.07 mV over 0 to
20 uA and the heavy range 0.16 mV over 0 to 200 uA.

.. image:: datasheet_startup.png
   :width: 80%

Rail, power-good and output after a bench rail step to 1.8 V, in both ranges.
The output reaches 0.95 V 5.3 us after the step, and PGOOD rises about 12 us
later, after its hold time.

.. image:: datasheet_rail.png
   :width: 80%

Rectified rail against load at -6 dBm available: 3.19 V at 5 uA, 2.82 V at
40 uA and 2.40 V at 60 uA.

.. image:: core_layout.png
   :width: 50%

The drawn regulator core (``make layout-png``).

Model
-----

python/rhorail/model.py linearises the regulator at its operating point into
one nodal admittance matrix over the signal nodes of the error amplifier, the
pass gate, the output, the divider and the bias lines, with the reference
block taken whole by its terminal admittances. Each element enters with its
terminal conductances and capacitances, its current noise and its mismatch,
and rejection, loop gain, output noise and the output's spread all come from
that matrix. The model bench (bench/model.py) solves the closed regulator at
the corner on the extracted core, biases a copy of every element of the model
at the core's net voltages with the kit's models at its schematic size, and
reads the wiring capacitance from the extracted netlist. Mismatch comes from
the kit's own deviations of threshold, current factor, width and length. The
reference block's noise and mismatch are left out.

At tt the model's rejection at 100 kHz is 35.6 dB against 36.7 dB of the
extracted core at divider-only load, and 35.9 against 37.0 dB at 200 uA. At
slow and fast it reads 1.0 to 1.2 dB low at 100 kHz, and at 1 MHz within
1.6 dB at every point of the record (7.7 to 12.8 dB before this circuit's
capacitors on the bias lines, design review DR37; the record does not
separate their share). Its noise is within 1 %, and its
three-sigma output band within 1.5 mV of 30 ldo_dc samples
(``make model-record``, runs/model.txt, extracted core).

.. list-table:: Output at three sigma of mismatch at tt, model against 30 ldo_dc samples on the extracted core (V)
   :header-rows: 1

   * - Rail
     - Range
     - Model
     - ldo_dc
   * - 1.4 V
     - light
     - 0.9860 to 1.0139
     - 0.9858 to 1.0139
   * - 1.4 V
     - heavy
     - 0.9891 to 1.0108
     - 0.9878 to 1.0121
   * - 3.0 V
     - light
     - 0.9866 to 1.0133
     - 0.9866 to 1.0132
   * - 3.0 V
     - heavy
     - 0.9892 to 1.0108
     - 0.9879 to 1.0123

Open points
-----------

The items below are not met or not built, and are listed in signoff/pending
with their figures.

* At -6 dBm into 1 uA the rectified rail passes 3.0 V at tt and slow (3.22
  and 3.42 V, schematic). The input overvoltage clamp that would hold it is
  later work, as is a 2.45 GHz match.
* After a 10 us short of VOUT on a rail held up by a bench supply, the output
  overshoots to the rail before it recovers (design review DR28). PGOOD
  stays low through the overshoot. A current limit on the pass device cured
  it, but its own loop oscillated (DR30), so it is not in the design.
* The aims of VOUT within 0.95 to 1.05 V whenever PGOOD is high through
  shorts and overloads, of a 0.2 us reaction, and of at most 1.05 V on a
  10 ns rail rise are missed (figures in signoff/pending); the rows' band
  of 0.9 to 1.1 V and the 0.5 us reaction are met.
* At ff and 70 C a few core devices sit in triode or keep less than the
  50 mV of saturation margin the core is budgeted for, while every binding
  row still holds (design review DR29).
* The aim of VOUT within 0.95 to 1.05 V whenever PGOOD is high is missed by
  the heavy range's 10 ns and 100 ns falls (0.919 V at the lowest) and,
  at slow, by the 200 uA run-down; the rows' band of 0.9 to 1.1 V is met.
* A storage run-down at 600 uA and a fall below the operating range leave
  VOUT below 0.9 V before PGOOD falls (above).
* The planted cut of the folding cascodes to minimum length moves the
  rejection at 100 kHz by only 0.4 dB, so the rejection row does not catch it.
