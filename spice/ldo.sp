.subckt ldo VRECT VSS VOUT FB FBIN VREF IB_EA EN LIGHT PGOOD

XCORE VRECT VSS VOUT FBIN VREF IB_EA RELEASE LIGHT_H ldo_core

* feedback divider, five equal units
XRD1 VOUT D1 VSS rhigh w=2u l=352u $ 250 kohm, 2 um wide for matching
XRD2 D1 D2 VSS rhigh w=2u l=352u
XRD3 D2 FB VSS rhigh w=2u l=352u
XRD4 FB D4 VSS rhigh w=2u l=352u
XRD5 D4 VSS VSS rhigh w=2u l=352u
XWFB FB VSS cap_cmim w=2.6u l=2.6u $ estimated wire load, 10 fF
XCFF VOUT FB cap_cmim w=14u l=14u $ 0.3 pF, phase lead near the heavy crossover at divider-only load

* output-good window on one 50 nA tail. the lower side reads good above about 0.94 V, the upper
* side reads not too high below about 1.07 V; each compares two branches of the pair by width ratio.
* the upper threshold sits above the 1.06 V that a 10 ns rail step from 1.4 to 3.0 V gives in the
* light range
XPCT CT IB_EA VRECT VRECT sg13_hv_pmos w=0.5u l=2u ng=1 $ 50 nA
XPCA CA FB CT CT sg13_lv_pmos w=2u l=2u ng=1 $ weak inversion
XPCB CB VREF CT CT sg13_lv_pmos w=4u l=2u ng=1 $ twice as wide, about 24 mV offset, so the output is good above 0.94 V
* hysteresis, so the output is held good down to about 0.925 V. without it the dip at the hand-over to
* the light range, just after the output turns good, drops power-good again
XPCH CH VREF CT CT sg13_lv_pmos w=0.5u l=2u ng=1 $ an eighth more width on the reference side
XPCS CB OKB CH CH sg13_hv_pmos w=0.5u l=0.4u ng=1 $ switch in a well on its source, on while the output is good, minimum load on okb
XNCA CA CA VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ long, low gain error
XNCB CB CA VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XPCU CU FB CT CT sg13_lv_pmos w=2.5u l=2u ng=1 $ 2.5 times the width of xpcv, so cu falls above about 1.07 V
XPCV CV VREF CT CT sg13_lv_pmos w=1u l=2u ng=1
XNCV CV CV VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ as xnca
XNCU CU CV VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* okb falls only while both sides read good. the stack is small because cb and cu are charged by a
* few tens of na, and okb carries no capacitor of its own, so that it rises within the reaction time
XNOK OKD CB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ small gate, far stronger than the 50 nA load
XNOU OKC CU OKD VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ small gate
XNOKC OKB VOUT OKC VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ gate on vout keeps the detector low until the output is up
XPOK OKB IB_EA VRECT VRECT sg13_hv_pmos w=0.5u l=2u ng=1 $ 50 nA
XPOKE OKB EN VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ switch, also lifts okb with a fast rail edge while en is held low
* ok's pull-up is starved, so that ok falls as soon as okb passes the nmos's threshold in its slow
* rise. the pmos stays minimum, since its channel couples okb to a falling rail
XPOKL OKS IB_EA VRECT VRECT sg13_hv_pmos w=1u l=2u ng=1 $ 0.1 uA, flows only while ok rises
XPOKI OK OKB OKS VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum
XNOKI OK OKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ far stronger than the starved pull-up

* output good held for a few us before power-good may rise. the delay outlasts the dip that the
* hand-over to the light range can give at a 1.3 V rail, where the core's parking switch cannot
* hold the light-range plates, so the pin does not pulse
XPGI GI IB_EA VRECT VRECT sg13_hv_pmos w=0.5u l=4u ng=1 $ about 25 nA
XPGS GD OKB GI VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ switch
XNGR GD OKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, still resets gd within 0.1 us
XCGD GD VSS cap_cmim w=18u l=18u $ 0.48 pF, about 6 us at fast and 12 us at tt to the inverter's threshold
XPGB GDB GD VRECT VRECT sg13_hv_pmos w=0.5u l=4u ng=1 $ weak, a low threshold at any rail
XNGB GDB GD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* gdb must follow a fast rail edge up, or held output-good pulses high
XCGB GDB VRECT cap_cmim w=3.6u l=3.6u $ 20 fF
XPHD HELD GDB VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum
XNHD HELD GDB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum

* power-good request, low only while the enable, the held and the present output-good are all high.
* okb reaches the pin through ok alone, not through the hold, so that the pin falls within the
* reaction time of the detector, and the enable acts directly, since a disabled regulator drops a
* loaded output by 2 mV/ns
XPRE PGR EN VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum
XPRH PGR HELD VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum
XPRO PGR OK VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum
XNRE PGR EN NR1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ tripled for the series stack
XNRH NR1 HELD NR2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XNRO NR2 OK VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1

* power-good pin in the output's domain, 0 to VOUT, so that it cannot be high while the output is
* absent. thick-oxide gates take the request's full rail swing
XPPG PGOOD PGR VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1 $ off while pgr is above vout
XNPG PGOOD PGR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ on from half a volt on the request

* light level shifter, vout domain to vrect domain
XPLI LIGHTB LIGHT VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum
XNLI LIGHTB LIGHT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XNLA LA LIGHT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ strong, full drive at 0.96 V
XNLAC XA VOUT LA VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ shields the thin oxide
XNLB LB LIGHTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNLBC XB VOUT LB VSS sg13_hv_nmos w=4u l=0.45u ng=1
XPXA XA XB VRECT VRECT sg13_hv_pmos w=0.5u l=4u ng=1 $ weak latch, loses to the pull-downs at 3 V
XPXB XB XA VRECT VRECT sg13_hv_pmos w=0.5u l=4u ng=1

* start-up override, light only after enable and output good for the hold
XPL1 NL XB VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum
XPL2 NL EN VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1
XPL3 NL HELD VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1
XNL1 NL XB NL1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ doubled for the series stack
XNL2 NL1 EN NL2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNL3 NL2 HELD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPLH LIGHT_H NL VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum
XNLH LIGHT_H NL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* bias timer. the core's bias lines charge for several us from the moment the reference runs, and a
* pass device released before then overshoots, so the core is enabled only once this copy of their
* charge has passed an inverter's threshold. it starts with the reference, not with the enable,
* and adds no delay to an enable that comes later
XPTM TIMER IB_EA VRECT VRECT sg13_hv_pmos w=0.5u l=4u ng=1 $ about 25 nA, 42 nA with the boost
XCTM TIMER VSS cap_cmim w=14u l=14u $ 0.29 pF, threshold near 4.5 us after the reference at slow
XPTI TIMERB TIMER VRECT VRECT sg13_hv_pmos w=0.5u l=4u ng=1 $ weak, a low threshold at any rail
XNTI TIMERB TIMER VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum
XPTR READY TIMERB VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum
XNTR READY TIMERB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum
XPRR RELEASEB READY VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum
XPRN RELEASEB EN VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1
XNRR RELEASEB READY NRR VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ doubled for the series stack
XNRN NRR EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* releaseb must follow a fast rail edge up, or the core's enable pulses high
XCRB RELEASEB VRECT cap_cmim w=3.6u l=3.6u $ 20 fF
XPRL RELEASE RELEASEB VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum
XNRL RELEASE RELEASEB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum

* bias boost until the timer expires. 0.4 of the core's reference current is copied back onto ib_ea,
* which raises every bias current of the core and the timer's by two thirds, so the wait is 40%
* shorter. the copy also multiplies the reference's start-up overshoot, which sets its size: at one
* half a 10 ns step to 3.0 V drove the sinks' gate line to 1.33 V at slow, against 1.15 V at 0.4. the
* switch sits in the copy's own branch, since a switch at the mirror's sources leaves a path from the
* copy into ib_ea that steals part of the core's reference once the boost is off
XPBM BOOSTP IB_EA VRECT VRECT sg13_hv_pmos w=0.8u l=2u ng=1 $ 0.4 of the core's xpb, loop gain 0.4
XPBW BOOST READY BOOSTP VRECT sg13_hv_pmos w=1u l=0.4u ng=1 $ switch
XNBD BOOST BOOST VSS VSS sg13_hv_nmos w=1u l=4u ng=1 $ long for mirror accuracy
XNBK IB_EA BOOST VSS VSS sg13_hv_nmos w=1u l=4u ng=1 $ matches xnbd
XNBP BOOST READY VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, holds the copy off

* bleeder, whenever the core runs heavy once the output is good. it also loads the start-up's
* forced heavy range, which rings at divider-only load and hands a swinging output to the light range
XPH1 NH NL VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum
XPH2 NH EN VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1
XPH3 NH OK VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1
XNH1 NH NL NH1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ doubled for the series stack
XNH2 NH1 EN NH2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNH3 NH2 OK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPHB BLEED NH VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum
XNHB BLEED NH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XRB VOUT BLD VSS rhigh w=1u l=84u $ 125 kohm, 8 uA
XNB BLD BLEED VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ switch

.ends
