* balanced 50 ohm source, 251 uW available
VSP srcp 0 sin(0 0.1585 915e6)
VSN srcn 0 sin(0 -0.1585 915e6)

* one storage preset, each with its own source halves, match, rectifier and 1 nF storage
.subckt railcopy SRCP SRCN VRECT
RP SRCP inp 25
RN SRCN inn 25
XM inp inn rfp rfn match915
XR rfp rfn VRECT 0 rect
XS VRECT 0 cap_cmim w=816.5u l=816.5u
IL VRECT 0 {load}
.ends
