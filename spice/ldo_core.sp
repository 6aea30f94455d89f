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
* the benches read the tail current across this resistor, since a net voltage still reads on the
* extracted core where device probes are renumbered. it costs 40 mV of tail headroom at heavy.
XRT TAILE TAIL VSS rppd w=0.5u l=40u $ 20 kohm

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
XNCL DL VBNC FL VSS sg13_hv_nmos w=36u l=1u ng=6 $ gm sets the local loop damping, wide for a low vgs under vbnc
XNCR GATE VBNC FR VSS sg13_hv_nmos w=36u l=1u ng=6 $ gm sets the local loop damping, wide for a low vgs under vbnc

* cascode loads, the left side is the mirror input. thin-oxide loads keep the mirror branch under a
* 1.4 V rail; their gate sits one diode drop below their source, and each sits in a well on its own
* source, so the degeneration drop of a start-up surge does not add to the gate's stress.
XRPL VRECT PSL VSS rppd w=0.5u l=43u $ 22 kohm, 75 mV at heavy
XPLL PCL DL PSL PSL sg13_lv_pmos w=16u l=5u ng=2 $ long for a higher vsg in the light range, 80 um2 for offset
XPCL DL VBP PCL PCL sg13_hv_pmos w=20u l=0.5u ng=2 $ own well, no body effect on the 1.4 V stack
XRPR VRECT PSR VSS rppd w=0.5u l=43u $ 22 kohm
XPLR PCR DL PSR PSR sg13_lv_pmos w=16u l=5u ng=2 $ long for a higher vsg in the light range, 80 um2 for offset
XPCR GATE VBP PCR PCR sg13_hv_pmos w=20u l=0.5u ng=2 $ own well, no body effect on the 1.4 V stack

* sink bias, a quarter of a light leg
XPNS VBNS IB_EA VRECT VRECT sg13_hv_pmos w=1.6u l=2u ng=1 $ 0.16 uA
XNRS VBNS VBNS SRS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ quarter leg
XRRS SRS VSS VSS rppd w=0.5u l=1816u $ four times the leg resistor

* folding cascode bias, the diode source sits where the folding nodes should
XPRS VBNC IB_EA VRECT VRECT sg13_hv_pmos w=1.6u l=2u ng=1 $ 0.16 uA
XNRC VBNC VBNC SRC VSS sg13_hv_nmos w=0.5u l=8u ng=1 $ about 25 times the heavy cascode density
XRRC SRC VSS VSS rppd w=0.5u l=3000u $ 1.6 mohm
XCNC VBNC VSS cap_cmim w=26u l=26u $ 1 pF, slows the cascodes' turn-on so the folding nodes charge gently

* load cascode bias, a replica of the mirror branch whose current follows the range. its diodes run at
* about a ninth of the density of the devices they copy, so the mirror-side cascode keeps about 0.15 V
* in the light range and the loads keep the rest.
XPRH VBH IB_EA VRECT VRECT sg13_hv_pmos w=1u l=2u ng=1 $ 0.1 uA
XNBM VBH VBH VSS VSS sg13_hv_nmos w=1u l=4u ng=1 $ grounded master for the vbp sinks
* when the rail falls, vbp must follow it down through the sinks; drawn, vbh couples to the falling
* lines beside it and the sinks stop, the cascodes turn off and the pass gate is pulled down
XCBH VBH VSS cap_cmim w=26u l=26u $ 1 pF, holds the sinks' gate while the rail falls
XRBP VRECT PBR VSS rppd w=0.5u l=344u $ eight times the load degeneration
XPBL PBL PBL PBR PBR sg13_lv_pmos w=20u l=5u ng=2 $ copies xpll
XPBP VBP VBP PBL PBL sg13_hv_pmos w=25u l=0.5u ng=2 $ copies xpcl, own well
XNBS VBP VBH VSS VSS sg13_hv_nmos w=0.69u l=4u ng=1 $ 0.07 uA
XNBH VBP VBH WBH VSS sg13_hv_nmos w=4.45u l=4u ng=1 $ 0.45 uA more at heavy
XNBW WBH HEAVY_H VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ switch

* replica folding node for the parked plate, heavy only
XNXC VRECT VBNC VFX VSS sg13_hv_nmos w=36u l=1u ng=6 $ copy of a cascode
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

* local loop damping. above a few hundred khz the gate sees the resistors instead of its own
* capacitance, which turns the double integration of the Cc, cascode, gate and output loop into a
* single one. the heavy range needs about a quarter of the light range's resistance, so its branch
* is added by a switch at the rail end, where the switch is fully on at any rail. the capacitors'
* bottom plates face the rail and the switch.
XRD GATE GD VSS rppd w=0.5u l=288u $ 150 kohm
XCD1 GD VRECT cap_cmim w=21u l=21u $ 1.35 pF with xcd2, more slows the main loop at divider-only load
XCD2 GD VRECT cap_cmim w=21u l=21u
XRH GATE GH VSS rppd w=0.5u l=77u $ 40 kohm
XCH GH NH cap_cmim w=18u l=18u $ 0.5 pF
XPSW NH LIGHT_H VRECT VRECT sg13_hv_pmos w=4u l=0.4u ng=1 $ switch, on in the heavy range

* pass device
XPP VOUT GATE VRECT VRECT sg13_hv_pmos w=200u l=0.4u ng=20 $ 200 uA at ss and 0 C leaves the gate high enough for the cascode

.ends
