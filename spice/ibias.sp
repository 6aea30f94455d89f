.subckt ibias VRECT VSS IB_EA IB_PG BOK

* beta multiplier
XMP1 pg pg VRECT VRECT sg13_hv_pmos w=2u l=4u $ long for mirror accuracy over the rail
XMP2 ng pg VRECT VRECT sg13_hv_pmos w=2u l=4u $ matches xmp1
XMN1 ng ng VSS VSS sg13_hv_nmos w=4u l=4u ng=2 $ weak inversion at 200 nA, low vgs for a 1.1 v rail
XMN2 pg ng nr VSS sg13_hv_nmos w=16u l=4u ng=8 $ 4:1 with xmn1, since w is the total width, so about 50 mv of delta vgs in weak inversion

* rppd degeneration, about 250 kohm
XR1 nr r1 VSS rppd w=0.5u l=64u $ eight equal segments set 200 nA per branch
XR2 r1 r2 VSS rppd w=0.5u l=64u
XR3 r2 r3 VSS rppd w=0.5u l=64u
XR4 r3 r4 VSS rppd w=0.5u l=64u
XR5 r4 r5 VSS rppd w=0.5u l=64u
XR6 r5 r6 VSS rppd w=0.5u l=64u
XR7 r6 r7 VSS rppd w=0.5u l=64u
XR8 r7 VSS VSS rppd w=0.5u l=64u

* gate lines held to their own rails. on a fast rail fall the pmos gates must follow the rail and
* the nmos gates must stay put, or the branch currents stop and the multiplier falls into its
* zero-current state
XCP pg VRECT cap_cmim w=18u l=18u $ 0.5 pF, far above pg's capacitance to ground
XCN ng VSS cap_cmim w=18u l=18u $ 0.5 pF

* current sense, a quarter-branch copy into 20 mohm, about 1 v while the reference runs and 0 without it
XMC sn pg VRECT VRECT sg13_hv_pmos w=0.5u l=4u $ 50 nA
* a fast rail edge couples sn up through xmc's drain and xmdp's gate before any current flows, which
* would read as ready for a few hundred ns
XCSN sn VSS cap_cmim w=12.7u l=12.7u $ 250 fF, also holds bok until ib_ea, slowed by xce, carries half its current
XRS1 sn s1 VSS rhigh w=0.5u l=920u $ eight segments, rhigh's fall with temperature offsets the ptat copy
XRS2 s1 s2 VSS rhigh w=0.5u l=920u
XRS3 s2 s3 VSS rhigh w=0.5u l=920u
XRS4 s3 s4 VSS rhigh w=0.5u l=920u
XRS5 s4 s5 VSS rhigh w=0.5u l=920u
XRS6 s5 s6 VSS rhigh w=0.5u l=920u
XRS7 s6 s7 VSS rhigh w=0.5u l=920u
XRS8 s7 VSS VSS rhigh w=0.5u l=920u

* decision and start-up kick. dead is high while the copy carries less than about half its current
XMDN dead sn VSS VSS sg13_hv_nmos w=2u l=0.5u $ strong, also holds dead at ground when the rail falls
XMDP dead sn VRECT VRECT sg13_hv_pmos w=0.5u l=20u $ weak, a few na at 1.8 v while the reference runs
* dead must rise with a fast rail edge, before bok can
XCD dead VRECT cap_cmim w=8u l=8u $ 100 fF, above the gates on dead
XMS1 pg dead VSS VSS sg13_hv_nmos w=0.5u l=10u $ long, the kick's overshoot on ib_ea stresses the thin-oxide sinks

* bias-ready flag
XMB1 BOK dead VRECT VRECT sg13_hv_pmos w=0.5u l=1u $ drives gates only
XMB2 BOK dead VSS VSS sg13_hv_nmos w=0.5u l=1u
* a fast rail edge couples BOK up through the pmos gates that it drives, before any device conducts
XCB BOK VSS cap_cmim w=4.5u l=4.5u $ 30 fF

* outputs
* the pmos sources that ib_ea drives must follow a falling rail at once, not after the mirror recharges it
XCE IB_EA VRECT cap_cmim w=18u l=18u $ 0.5 pF
XMO1 IB_EA ng VSS VSS sg13_hv_nmos w=4u l=4u ng=2 $ 1:1 with xmn1, 200 nA
XMO2 IB_PG ng VSS VSS sg13_hv_nmos w=2u l=4u $ 1:2, 100 nA

.ends
