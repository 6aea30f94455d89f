Design failures
===============

Each entry is a failure met while the first circuit was built, with its cause
and the fix that is now in the design or its bench.

Reference (ibias)
-----------------

Core current 142 nA instead of 200 nA
   The NMOS pair of the beta multiplier sits in moderate inversion, so the
   8:1 pair gives about 50 mV of gate-source difference instead of the 70 mV
   of weak inversion. The rppd segments were shortened to 64 um.

Bias-ready flag at 60% of the rail 20 ns into a fast step
   The PMOS gates that BOK drives in pgood coupled it up before any device
   conducted. A 30 fF MIM from BOK to VSS holds it low.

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

Benches
-------

Parameter expression with pi
   ngspice stopped on ``pi`` inside a ``.param`` expression of the match.
   The series loss is written as its value, 6.32 ohm.
