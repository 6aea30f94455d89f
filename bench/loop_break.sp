.param closed=0 level_fl=0.4 level_fr=0.4 tail_current=1u

* break, dc closed and ac open: 1 GH against a divider of at most 0.29 Mohm at fb, at 10 mHz and above.
* closed = 1 shorts it for the power-up run (a resistor, since 1 nH rang with the gate at 17 GHz).
lbreak fb fbin 1g
rclose fb fbin {closed ? 1 : 1e15}

* the test source reaches fbin through 1 uF. the ratio -v(fb)/v(fbin) does not depend on how much of it
* gets there, and 1 F left the matrix so ill-conditioned that the fast corner's light range read noise.
vinj inj 0 dc 0 ac 1
cinj inj fbin {closed ? 1p : 1u}

* replica of the input pair on fb, with its own tail and drains held at the closed-loop levels.
* the tail follows half of the gate's swing as in the core, so the replica loads fb with the same
* share of the gate capacitance; a copy with its source held would load it with all of it.
xrepf repfl fb reptail reptail sg13_lv_pmos w=8u l=2u ng=2
xrepr repfr vrefsrc reptail reptail sg13_lv_pmos w=8u l=2u ng=2
ireptail 0 reptail {tail_current}
vrepfl repfl 0 {level_fl}
vrepfr repfr 0 {level_fr}
