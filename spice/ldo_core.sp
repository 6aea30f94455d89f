.subckt ldo_core VRECT VSS VOUT FBIN VREF IB_EA EN LIGHT_H

* bias reference and enable, the bias stays up while disabled so that the first ramp is slewed by cc
XPB IB_EA IB_EA VRECT VRECT sg13_hv_pmos w=2u l=2u ng=1 $ 0.2 uA unit, long for matching
XPOFF GATE EN VRECT VRECT sg13_hv_pmos w=1u l=0.4u ng=1 $ switch
XPENI ENB EN VRECT VRECT sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum
XNENI ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum

* heavy legs only while enabled
XPHV1 HV1 LIGHT_H VRECT VRECT sg13_hv_pmos w=1u l=0.4u ng=1 $ minimum
XPHV2 HEAVY_H ENB HV1 VRECT sg13_hv_pmos w=1u l=0.4u ng=1 $ minimum
XNHV1 HEAVY_H LIGHT_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum
XNHV2 HEAVY_H ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum

* tail, 0.3 uA light and 2 uA heavy
XPT1 TAILM IB_EA VRECT VRECT sg13_hv_pmos w=3u l=2u ng=1 $ 1.5 units
XPT2 TAILH IB_EA VRECT VRECT sg13_hv_pmos w=17u l=2u ng=1 $ 8.5 units
XPTS TAILM LIGHT_H TAILH VRECT sg13_hv_pmos w=2u l=0.4u ng=1 $ switch
XPTE TAILE ENB TAILM VRECT sg13_hv_pmos w=2u l=0.4u ng=1 $ switch
XRT TAILE TAIL VSS rppd w=0.5u l=40u $ 20 kohm sense, read by the benches

* input pair
XPR FR VREF TAIL TAIL sg13_lv_pmos w=8u l=2u ng=2 $ weak inversion, 16 um2 for offset
XPF FL FBIN TAIL TAIL sg13_lv_pmos w=8u l=2u ng=2 $ weak inversion, 16 um2 for offset

* folding sinks, light leg always on and heavy leg switched at the source
XNSL FL VBNS SSL VSS sg13_lv_nmos w=2u l=4u ng=1 $ 0.65 uA
XRSL SSL VSS VSS rppd w=0.5u l=454u $ 0.15 V drop, cuts sink offset by gm*r
XNSR FR VBNS SSR VSS sg13_lv_nmos w=2u l=4u ng=1 $ 0.65 uA
XRSR SSR VSS VSS rppd w=0.5u l=454u $ 0.15 V drop
XNHL FL VBNS SHL VSS sg13_lv_nmos w=12u l=4u ng=1 $ six light legs
XRHL SHL WHL VSS rppd w=3u l=454u $ same drop at six times the current
XNWL WHL HEAVY_H VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ switch
XNHR FR VBNS SHR VSS sg13_lv_nmos w=12u l=4u ng=1 $ six light legs
XRHR SHR WHR VSS rppd w=3u l=454u $ same drop at six times the current
XNWR WHR HEAVY_H VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ switch

* folding cascodes
XNCL DL VBNC FL VSS sg13_hv_nmos w=4u l=1u ng=1 $ gm sets the local loop damping
XNCR GATE VBNC FR VSS sg13_hv_nmos w=4u l=1u ng=1 $ gm sets the local loop damping

* cascode loads, the left side is the mirror input
XRPL VRECT PSL VSS rppd w=0.5u l=59u $ 30 kohm, 0.1 V at heavy
XPLL PCL DL PSL VRECT sg13_hv_pmos w=20u l=1u ng=2 $ wide for headroom at 1.19 V
XPCL DL VBP PCL VRECT sg13_hv_pmos w=10u l=1u ng=1 $ low vsg, keeps the gate swing near the rail
XRPR VRECT PSR VSS rppd w=0.5u l=59u $ 30 kohm
XPLR PCR DL PSR VRECT sg13_hv_pmos w=20u l=1u ng=2 $ wide for headroom at 1.19 V
XPCR GATE VBP PCR VRECT sg13_hv_pmos w=10u l=1u ng=1 $ low vsg, keeps the gate swing near the rail

* sink and cascode bias, a quarter of a light leg
XPRS VBNC IB_EA VRECT VRECT sg13_hv_pmos w=1.6u l=2u ng=1 $ 0.16 uA
XNRC VBNC VBNC VBNS VSS sg13_hv_nmos w=0.5u l=1u ng=1 $ denser than the cascodes, so the folding nodes sit below vbns
XNRS VBNS VBNS SRS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ quarter leg
XRRS SRS VSS VSS rppd w=0.5u l=1816u $ four times the leg resistor

* load cascode bias, a quarter leg
XPBP VBP VBP VRECT VRECT sg13_hv_pmos w=0.5u l=10u ng=1 $ narrow, leaves the loads out of triode
XNBC VBP VBNC SBC VSS sg13_hv_nmos w=1u l=1u ng=1 $ shields the thin oxide
XNBS SBC VBNS SBS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ quarter leg
XRBS SBS VSS VSS rppd w=0.5u l=1816u $ four times the leg resistor

* replica folding node for the parked plate, heavy only
XNXC VRECT VBNC VFX VSS sg13_hv_nmos w=4u l=1u ng=1 $ copy of a cascode
XNXS VFX VBNS SXS VSS sg13_lv_nmos w=2u l=4u ng=1 $ copy of a light leg
XRXS SXS WXS VSS rppd w=0.5u l=454u $ same as a light leg
XNXW WXS HEAVY_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ switch

* compensation, fixed part and light-range part
XCC1 VOUT FR cap_cmim w=30u l=30u $ 2.7 pF with xcc2, heavy ugf near 400 khz
XCC2 VOUT FR cap_cmim w=30u l=30u
XCL1 VOUT CX cap_cmim w=27.7u l=27.7u $ adds 2.3 pF with xcl2, light ugf near 50 khz
XCL2 VOUT CX cap_cmim w=27.7u l=27.7u

* the same capacitance on the mirror side, so both folding nodes settle together when the range changes.
* without it the output-side cascode keeps the heavy current for 150 ns and pulls the pass gate down.
XCM1 FL VSS cap_cmim w=30u l=30u $ matches xcc1
XCM2 FL VSS cap_cmim w=30u l=30u
XCN1 CY VSS cap_cmim w=27.7u l=27.7u $ matches xcl1
XCN2 CY VSS cap_cmim w=27.7u l=27.7u

* the light-range plates are parked on the replica node while they are out, so reconnecting them does not kick the folding nodes
XNCX CX LIGHT_H FR VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ switch
XNCP CX HEAVY_H VFX VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ switch
XNCY CY LIGHT_H FL VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ switch
XNCQ CY HEAVY_H VFX VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ switch

* estimated wire loads
XWG GATE VSS cap_cmim w=3.6u l=3.6u $ 20 fF, gate route along the pass array
XWR FR VSS cap_cmim w=2.6u l=2.6u $ 10 fF
XWL FL VSS cap_cmim w=2.6u l=2.6u $ 10 fF
XWF FBIN VSS cap_cmim w=2.6u l=2.6u $ 10 fF

* pass device
XPP VOUT GATE VRECT VRECT sg13_hv_pmos w=100u l=0.4u ng=10 $ 200 uA at vsd 0.2 V

.ends
