.subckt pgood VRECT VSS VREF IB_PG BOK EN

* rail divider in 210 kohm units, rising at 26/8 and falling at 23.5/8 of the reference. the units are
* 1 um wide because the tap lags a falling rail by the divider's own capacitance, and 2 um units
* made power-good fall 0.2 V late on a 0.2 V/us run-down
XRX1 VRECT h1 VSS rhigh w=1u l=152.5u $ shorted while EN is high
XRX2 h1 h2 VSS rhigh w=1u l=152.5u
XRX3 h2 top VSS rhigh w=1u l=76.25u $ half unit, so the fall stays ahead of the output's on a run-down at slow
XRT1 top t1 VSS rhigh w=1u l=152.5u $ 210 kohm
XRT2 t1 t2 VSS rhigh w=1u l=152.5u
XRT3 t2 t3 VSS rhigh w=1u l=152.5u
XRT4 t3 t4 VSS rhigh w=1u l=152.5u
XRT5 t4 t5 VSS rhigh w=1u l=152.5u
XRT6 t5 t6 VSS rhigh w=1u l=152.5u
XRT7 t6 t7 VSS rhigh w=1u l=152.5u
XRT8 t7 t8 VSS rhigh w=1u l=152.5u
XRT9 t8 t9 VSS rhigh w=1u l=152.5u
XRT10 t9 t10 VSS rhigh w=1u l=152.5u
XRT11 t10 t11 VSS rhigh w=1u l=152.5u
XRT12 t11 t12 VSS rhigh w=1u l=152.5u
XRT13 t12 t13 VSS rhigh w=1u l=152.5u
XRT14 t13 t14 VSS rhigh w=1u l=152.5u
XRT15 t14 t15 VSS rhigh w=1u l=152.5u
XRT16 t15 sense VSS rhigh w=1u l=76.25u $ half unit
XRB1 sense b1 VSS rhigh w=1u l=152.5u
XRB2 b1 b2 VSS rhigh w=1u l=152.5u
XRB3 b2 b3 VSS rhigh w=1u l=152.5u
XRB4 b3 b4 VSS rhigh w=1u l=152.5u
XRB5 b4 b5 VSS rhigh w=1u l=152.5u
XRB6 b5 b6 VSS rhigh w=1u l=152.5u
XRB7 b6 b7 VSS rhigh w=1u l=152.5u
XRB8 b7 VSS VSS rhigh w=1u l=152.5u

* cancels part of the remaining lag. about 0.1 pF is the most that a 10 ns fall from 3.0 to 1.4 V
* tolerates at slow before the tap dips below the reference
XCFF VRECT sense cap_cmim w=7u l=7u $ 73 fF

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
