rhorail datasheet
=================

rhorail is the power front end of a battery-free 915 MHz wake-up receiver on
IHP SG13G2. It rectifies RF at -6 dBm available into a 1 nF storage capacitor
and regulates the stored rail (VRECT, 1.4 to 3.0 V) to a 1.0 V logic supply
(VOUT) without an external output capacitor. The regulator has a light range
for up to 20 uA at 3.8 uA of quiescent current and a heavy range for up to
200 uA. A power-good comparator enables the regulator once the rail passes
1.30 V and disables it below 1.10 V.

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
                                                        | IB_PG      | PGOOD     cascode Miller Cc
                                                        +----------> +---------> EN       |
                                                        +----------------------> IB_EA    +--> VOUT 1.0 V
                                                                     VREF 0.4 V -->  LIGHT -->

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
     - 0 or VRECT
     - Power-good, also the regulator's enable.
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

Every figure below comes from the CI run named in the README's results table,
in which the regulator decks simulated the extracted core (layout/core.tcl)
and the other blocks their schematics. Output figures are the mean less or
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
   * - Power-good rising threshold (V)
     - rail step to 1.8 V
     - 1.296
     - 1.304
     - 1.311
     - schematic
   * - Power-good hysteresis (V)
     -
     - 0.197
     - 0.211
     -
     - schematic
   * - Output, light range (V)
     - 0 to 20 uA, 1.4 to 3.0 V
     - 0.9853
     -
     - 1.016
     - extracted core
   * - Output, heavy range (V)
     - 0 to 200 uA, 1.4 to 3.0 V
     - 0.9861
     -
     - 1.016
     - extracted core
   * - Quiescent current, light range (uA)
     - tt
     -
     - 3.81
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
     - 60.0
     -
     -
     - extracted core
   * - Gain margin (dB)
     - each range, divider-only and full load, 1.4 V to the corner's rail
     - 25.4
     -
     -
     - extracted core
   * - Rail rejection at 100 kHz (dB)
     - heavy range, divider-only and 200 uA
     - 33.2
     - 34.6
     -
     - extracted core
   * - Rail rejection at 100 kHz (dB)
     - heavy range, tt
     -
     - 33.6
     -
     - model
   * - Droop (mV)
     - 10 to 150 uA in 1 ns, heavy range
     -
     - 60.8
     - 66.5
     - extracted core
   * - Output at 0.95 V after a rail step to 1.8 V (us)
     - either range
     -
     - 6.0
     - 9.1
     - extracted core
   * - Output noise, 1 kHz to 10 MHz (uV rms)
     - heavy range, estimate from .noise
     -
     - 224
     - 250
     - extracted core
   * - Output excursion on a range change (mV)
     - no load, 1.4 and 3.0 V
     -
     -
     - 12.0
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
no load. Loads up to 20 uA are served. The output stays within 0.985 and
1.016 V over rail, load and mismatch at three sigma. The light range's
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
out, so reconnecting them moves the output by at most 7 mV (to light) and
12 mV (to heavy) with no load.

Start-up and power-good
~~~~~~~~~~~~~~~~~~~~~~~

PGOOD rises when VRECT passes 1.30 V (1.296 to 1.311 V over the corners) and
falls 0.2 V lower. It enables the regulator, which holds the heavy range until
the output passes about 0.9 V whatever LIGHT says, so that the first ramp is
fast. After a rail step to 1.8 V the output reaches 0.95 V within 9.1 us at
every corner. From an empty storage at tt, power-good trips at 19.9 us and the
output reaches 0.95 V at 21.6 us (``make coldstart``, runs/coldstart.txt,
schematic). Charging the 100 pF output costs about 100 pC, which the 1 nF
storage must supply, so the rail dips by about 0.1 V when power-good trips.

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

Rail rejection of the heavy range. Up to 400 kHz the model reads 1 to 2 dB
less than the extracted core. It places the narrow rejection peak near 1.7 MHz,
where the extracted core has it near 1.3 MHz.

.. image:: datasheet_noise.png
   :width: 80%

Output noise density of the heavy range, the model against .noise. Integrated
from 1 kHz to 10 MHz, .noise gives 217 uV (divider-only) and 224 uV (200 uA),
and the model 214 and 221 uV.

.. image:: datasheet_loop.png
   :width: 80%

Loop gain broken between FB and FBIN in each range, divider-only and full load.

.. image:: datasheet_load.png
   :width: 80%

Output against load, mismatch-free. The light range moves 0.06 mV over 0 to
20 uA and the heavy range 0.16 mV over 0 to 200 uA.

.. image:: datasheet_startup.png
   :width: 80%

Rail, power-good and output after a bench rail step to 1.8 V, in both ranges.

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

At tt the model's rejection at 100 kHz is 33.6 dB against 34.6 dB of the
extracted core at divider-only load, and 34.0 against 35.1 dB at 200 uA
(model_psrr, 1.06 dB at most). At slow and fast it reads 0.9 to 1.1 dB low at
100 kHz. Its noise is within 3 %, its phase margins within 2 degrees of the
loop bench, and its three-sigma output band within 4 mV of 30 ldo_dc samples
(``make model-record``, runs/model.txt).

.. list-table:: Output at three sigma of mismatch at tt, model against 30 ldo_dc samples on the extracted core (V)
   :header-rows: 1

   * - Rail
     - Range
     - Model
     - ldo_dc
   * - 1.4 V
     - light
     - 0.9860 to 1.0139
     - 0.9865 to 1.0153
   * - 1.4 V
     - heavy
     - 0.9891 to 1.0108
     - 0.9863 to 1.0142
   * - 3.0 V
     - light
     - 0.9866 to 1.0133
     - 0.9870 to 1.0148
   * - 3.0 V
     - heavy
     - 0.9892 to 1.0108
     - 0.9862 to 1.0145

Open points
-----------

The items below are not met or not built, and are listed in signoff/pending
with their figures.

* At -6 dBm into 1 uA the rectified rail passes 3.0 V at tt and slow (3.22
  and 3.42 V, schematic). The input overvoltage clamp that would hold it is
  later work, as is a 2.45 GHz match.
* After a 10 us short of VOUT on a rail held up by a bench supply, the output
  overshoots to the rail before it recovers (design review DR28). A current
  limit on the pass device cured it, but its own loop oscillated (DR30), so
  it is not in the design.
* At ff and 70 C a few core devices sit in triode or keep less than the
  50 mV of saturation margin the core is budgeted for, while every binding
  row still holds (design review DR29).
* A rail step from 3.0 to 1.4 V in 10 ns stops the light range's loop until
  power-good falls (design review DR31). The loaded storage can't fall that
  fast.
* The planted cut of the folding cascodes to minimum length moves the
  rejection at 100 kHz by only 0.4 dB, so the rejection row does not catch it.
