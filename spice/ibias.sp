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

* start-up
* st is pulled up through a diode and a long pmos gated by ng. The leg carries about 10 nA
* while the core is off and well under 1 nA once ng has risen.
XMS1 pg st VSS VSS sg13_hv_nmos w=0.5u l=40u $ weak kick, the overshoot on ib_ea drove the thin-oxide sink gates to 1.8 V
XMS2 lk lk VRECT VRECT sg13_hv_pmos w=1u l=1u $ drops one vsg so the leak stays in nA
XMS3 st ng lk VRECT sg13_hv_pmos w=0.5u l=100u $ weak leak
XMS4 st ng VSS VSS sg13_hv_nmos w=2u l=4u $ half a branch, far above the leak
* the cap holds st at the rail on a fast step, which the leak alone cannot follow
XCS st VRECT cap_cmim w=10u l=10u $ 150 fF, well above the gates on st

* bias-ready flag
XMB1 BOK st VRECT VRECT sg13_hv_pmos w=0.5u l=1u $ drives gates only
XMB2 BOK st VSS VSS sg13_hv_nmos w=0.5u l=1u
* a fast rail edge couples BOK up through the pmos gates that it drives, before any device conducts
XCB BOK VSS cap_cmim w=4.5u l=4.5u $ 30 fF

* outputs
XMO1 IB_EA ng VSS VSS sg13_hv_nmos w=4u l=4u ng=2 $ 1:1 with xmn1, 200 nA
XMO2 IB_PG ng VSS VSS sg13_hv_nmos w=2u l=4u $ 1:2, 100 nA

.ends
