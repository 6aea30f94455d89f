rect: rail into 40 uA at -6 dBm from two storage presets
.include ../spice/match915.sp

* balanced 50 ohm source, 251 uW available
VSP srcp 0 sin(0 0.1585 915e6)
VSN srcn 0 sin(0 -0.1585 915e6)

* copy preset to 1.40 V
RLP srcp inlp 25
RLN srcn inln 25
XMLO inlp inln rflp rfln match915
XRLO rflp rfln vrlo 0 rect
XSLO vrlo 0 cap_cmim w=816.5u l=816.5u
ILO vrlo 0 40u

* copy preset to 1.60 V
RHP srcp inhp 25
RHN srcn inhn 25
XMHI inhp inhn rfhp rfhn match915
XRHI rfhp rfhn vrhi 0 rect
XSHI vrhi 0 cap_cmim w=816.5u l=816.5u
IHI vrhi 0 40u

* The storage and the stage taps are preset in equal quarters, and the phase nodes and coupling
* capacitors take their levels from the operating point. They settle within 100 ns, so the first
* microsecond is discarded and the slope comes from the means of the two halves of the second.
.ic v(vrlo)=1.40 v(xrlo.out1)=0.35 v(xrlo.out2)=0.70 v(xrlo.out3)=1.05
.ic v(vrhi)=1.60 v(xrhi.out1)=0.40 v(xrhi.out2)=0.80 v(xrhi.out3)=1.20

.control
set num_threads=1
save v(vrlo) v(vrhi)
tran 34p 2u 0 34p
let tlast = time[length(time) - 1]
if tlast < 2u - 1n
  echo "error: transient stopped at $&tlast s"
  quit 1
end

let mean_lo = -1e30
let early_lo = -1e30
let late_lo = -1e30
let mean_hi = -1e30
let early_hi = -1e30
let late_hi = -1e30
meas tran mean_lo avg v(vrlo) from=1u to=2u
meas tran early_lo avg v(vrlo) from=1u to=1.5u
meas tran late_lo avg v(vrlo) from=1.5u to=2u
meas tran mean_hi avg v(vrhi) from=1u to=2u
meas tran early_hi avg v(vrhi) from=1u to=1.5u
meas tran late_hi avg v(vrhi) from=1.5u to=2u

if mean_lo < -1e29
  echo "error: measure mean_lo failed"
  quit 1
end
if early_lo < -1e29
  echo "error: measure early_lo failed"
  quit 1
end
if late_lo < -1e29
  echo "error: measure late_lo failed"
  quit 1
end
if mean_hi < -1e29
  echo "error: measure mean_hi failed"
  quit 1
end
if early_hi < -1e29
  echo "error: measure early_hi failed"
  quit 1
end
if late_hi < -1e29
  echo "error: measure late_hi failed"
  quit 1
end

let slope_lo = (late_lo - early_lo) / 0.5u
let slope_hi = (late_hi - early_hi) / 0.5u
echo "mean_lo_v = $&mean_lo"
echo "slope_lo_vps = $&slope_lo"
echo "mean_hi_v = $&mean_hi"
echo "slope_hi_vps = $&slope_hi"
quit 0
.endc
.end
