.subckt pgood VRECT VSS VREF IB_PG BOK EN

* rail divider
* the top pair is a quarter unit short to take up the lag of the divider's own
* capacitance and the comparator delay, so a 10 mv/us ramp trips at 1.30 v.
XRX1 VRECT x1 VSS rhigh w=2u l=534u $ shorted while EN is high
XRX2 x1 top VSS rhigh w=2u l=534u
XRT1 top t1 VSS rhigh w=2u l=610u $ 2 um wide for matching, 420 kohm a unit
XRT2 t1 t2 VSS rhigh w=2u l=610u
XRT3 t2 t3 VSS rhigh w=2u l=610u
XRT4 t3 t4 VSS rhigh w=2u l=610u
XRT5 t4 t5 VSS rhigh w=2u l=610u
XRT6 t5 t6 VSS rhigh w=2u l=610u
XRT7 t6 sense VSS rhigh w=2u l=610u
XRB1 sense b1 VSS rhigh w=2u l=610u
XRB2 b1 b2 VSS rhigh w=2u l=610u
XRB3 b2 b3 VSS rhigh w=2u l=610u
XRB4 b3 VSS VSS rhigh w=2u l=610u

* hysteresis
XSH top pgb VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u $ on-resistance well below one unit

* bias
XPD IB_PG IB_PG VRECT VRECT sg13_hv_pmos w=2u l=4u ng=2 $ 100 nA reference from ibias
XPT cs IB_PG VRECT VRECT sg13_hv_pmos w=1u l=4u $ 50 nA tail
XPO o2 IB_PG VRECT VRECT sg13_hv_pmos w=0.5u l=4u $ 25 nA second stage
* o2 is held high until BOK, because the comparator has no bias before then
XPH o2 BOK VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u $ minimum, carries no dc current

* comparator
XM1 m1 sense cs cs sg13_lv_pmos w=4u l=2u $ lv for headroom at 1.1 v, every terminal stays within 1.2 v of cs
XM2 x2 VREF cs cs sg13_lv_pmos w=4u l=2u
XN1 m1 m1 VSS VSS sg13_hv_nmos w=1u l=4u $ large area, its mismatch adds to the input pair
XN2 x2 m1 VSS VSS sg13_hv_nmos w=1u l=4u
XN3 o2 x2 VSS VSS sg13_hv_nmos w=0.5u l=2u $ xn1 current density at 25 nA, small gate for speed

* output logic, minimum size
XI1P cmp o2 VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u
XI1N cmp o2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XG1P pgb cmp VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u
XG2P pgb BOK VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u
XG1N pgb cmp g1 VSS sg13_hv_nmos w=0.5u l=0.5u
XG2N g1 BOK VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* pgb must follow a fast rail edge up, or the enable pulses high before the comparator is biased
XCPB pgb VRECT cap_cmim w=3.6u l=3.6u $ 20 fF
XI2P EN pgb VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u
XI2N EN pgb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XCEN EN VSS cap_cmim w=5u l=5u $ 38 fF, holds the enable low on a fast rail edge

.ends
