.subckt rect RFP RFN VRECT VSS

* stage 1
* The coupling capacitors have their bottom plate on the rf side, so its substrate load is absorbed by the match.
XC1P pos1 RFP cap_cmim w=25.8u l=25.8u $ 1 pF keeps the swing on the switches and the droop at 40 uA to about 20 mV a half cycle
XC1N neg1 RFN cap_cmim w=25.8u l=25.8u
XE1P pos1 VSS cap_cmim w=2.6u l=2.6u $ estimated wire load, 10 fF
XE1N neg1 VSS cap_cmim w=2.6u l=2.6u
XN1P pos1 neg1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 $ minimum length for the lowest threshold, wider loads the phase node and leaks, narrower conducts too little
XN1N neg1 pos1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1
XP1P pos1 neg1 out1 out1 sg13_lv_pmos w=16u l=0.13u ng=1 $ twice the nmos width for equal conduction
XP1N neg1 pos1 out1 out1 sg13_lv_pmos w=16u l=0.13u ng=1
XH1 out1 VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF holds the tap against the stage current's ripple and settles in nanoseconds

* stage 2
* The nmos pairs of stages 2 to 4 sit in isolated p-wells (isolbox), each tied to its lower tap with the ring on the upper tap.
* Every terminal then stays within a quarter of VRECT plus the swing (0.88 V at most with VRECT at 3.0 V), so the LV devices are safe and have no body effect.
XC2P pos2 RFP cap_cmim w=25.8u l=25.8u
XC2N neg2 RFN cap_cmim w=25.8u l=25.8u
XE2P pos2 VSS cap_cmim w=2.6u l=2.6u
XE2N neg2 VSS cap_cmim w=2.6u l=2.6u
XN2P pos2 neg2 out1 out1 sg13_lv_nmos w=8u l=0.13u ng=1
XN2N neg2 pos2 out1 out1 sg13_lv_nmos w=8u l=0.13u ng=1
XP2P pos2 neg2 out2 out2 sg13_lv_pmos w=16u l=0.13u ng=1
XP2N neg2 pos2 out2 out2 sg13_lv_pmos w=16u l=0.13u ng=1
XW2 out1 out2 VSS isolbox w=14u l=10u
XH2 out2 VSS cap_cmim w=18.3u l=18.3u

* stage 3
XC3P pos3 RFP cap_cmim w=25.8u l=25.8u
XC3N neg3 RFN cap_cmim w=25.8u l=25.8u
XE3P pos3 VSS cap_cmim w=2.6u l=2.6u
XE3N neg3 VSS cap_cmim w=2.6u l=2.6u
XN3P pos3 neg3 out2 out2 sg13_lv_nmos w=8u l=0.13u ng=1
XN3N neg3 pos3 out2 out2 sg13_lv_nmos w=8u l=0.13u ng=1
XP3P pos3 neg3 out3 out3 sg13_lv_pmos w=16u l=0.13u ng=1
XP3N neg3 pos3 out3 out3 sg13_lv_pmos w=16u l=0.13u ng=1
XW3 out2 out3 VSS isolbox w=14u l=10u
XH3 out3 VSS cap_cmim w=18.3u l=18.3u

* stage 4
XC4P pos4 RFP cap_cmim w=25.8u l=25.8u
XC4N neg4 RFN cap_cmim w=25.8u l=25.8u
XE4P pos4 VSS cap_cmim w=2.6u l=2.6u
XE4N neg4 VSS cap_cmim w=2.6u l=2.6u
XN4P pos4 neg4 out3 out3 sg13_lv_nmos w=8u l=0.13u ng=1
XN4N neg4 pos4 out3 out3 sg13_lv_nmos w=8u l=0.13u ng=1
XP4P pos4 neg4 VRECT VRECT sg13_lv_pmos w=16u l=0.13u ng=1
XP4N neg4 pos4 VRECT VRECT sg13_lv_pmos w=16u l=0.13u ng=1
XW4 out3 VRECT VSS isolbox w=14u l=10u

.ends
