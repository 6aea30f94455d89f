rect_eff: peak efficiency over five loads at -6 dBm
.include ../spice/match915.sp

* balanced 50 ohm source, 251.2 uW available
VSP srcp 0 sin(0 0.1585 915e6)
VSN srcn 0 sin(0 -0.1585 915e6)

* One rectifier per load, its output held by a bench source through 10 ohm. The held rail removes the
* storage time constant, so the taps and coupling capacitors settle within 100 ns of the preset and the
* current is averaged over the 183 RF periods from 0.3 to 0.5 us.
.subckt held srcp srcn out vhold=1
RP srcp inp 25
RN srcn inn 25
XM inp inn rfp rfn match915
XR rfp rfn out 0 rect
XS out 0 cap_cmim w=115u l=115u $ 20 pF rf bypass
RS out hold 10
VH hold 0 {vhold}
.ends

XL1 srcp srcn out1 held vhold=1.8
XL2 srcp srcn out2 held vhold=2.0
XL3 srcp srcn out3 held vhold=2.2
XL4 srcp srcn out4 held vhold=2.4
XL5 srcp srcn out5 held vhold=2.6

.ic v(xl1.xr.out1)=0.45 v(xl1.xr.out2)=0.90 v(xl1.xr.out3)=1.35
.ic v(xl2.xr.out1)=0.50 v(xl2.xr.out2)=1.00 v(xl2.xr.out3)=1.50
.ic v(xl3.xr.out1)=0.55 v(xl3.xr.out2)=1.10 v(xl3.xr.out3)=1.65
.ic v(xl4.xr.out1)=0.60 v(xl4.xr.out2)=1.20 v(xl4.xr.out3)=1.80
.ic v(xl5.xr.out1)=0.65 v(xl5.xr.out2)=1.30 v(xl5.xr.out3)=1.95

.control
set num_threads=1
save v(out1) v(out2) v(out3) v(out4) v(out5) i(v.xl1.vh) i(v.xl2.vh) i(v.xl3.vh) i(v.xl4.vh) i(v.xl5.vh)
tran 34p 0.5u 0 34p
let tlast = time[length(time) - 1]
if tlast < 0.5u - 1n
  echo "error: transient stopped at $&tlast s"
  quit 1
end

let available = 0.317^2 / (8 * 50)
let eff_peak = -1e30

let volt = -1e30
let amp = -1e30
meas tran volt avg v(out1) from=0.3u to=0.5u
meas tran amp avg i(v.xl1.vh) from=0.3u to=0.5u
if volt < -1e29 | amp < -1e29
  echo "error: measure of load 1 failed"
  quit 1
end
let eff = 100 * volt * amp / available
echo "eff_load1_pct = $&eff"
if eff > eff_peak
  let eff_peak = eff
end

let volt = -1e30
let amp = -1e30
meas tran volt avg v(out2) from=0.3u to=0.5u
meas tran amp avg i(v.xl2.vh) from=0.3u to=0.5u
if volt < -1e29 | amp < -1e29
  echo "error: measure of load 2 failed"
  quit 1
end
let eff = 100 * volt * amp / available
echo "eff_load2_pct = $&eff"
if eff > eff_peak
  let eff_peak = eff
end

let volt = -1e30
let amp = -1e30
meas tran volt avg v(out3) from=0.3u to=0.5u
meas tran amp avg i(v.xl3.vh) from=0.3u to=0.5u
if volt < -1e29 | amp < -1e29
  echo "error: measure of load 3 failed"
  quit 1
end
let eff = 100 * volt * amp / available
echo "eff_load3_pct = $&eff"
if eff > eff_peak
  let eff_peak = eff
end

let volt = -1e30
let amp = -1e30
meas tran volt avg v(out4) from=0.3u to=0.5u
meas tran amp avg i(v.xl4.vh) from=0.3u to=0.5u
if volt < -1e29 | amp < -1e29
  echo "error: measure of load 4 failed"
  quit 1
end
let eff = 100 * volt * amp / available
echo "eff_load4_pct = $&eff"
if eff > eff_peak
  let eff_peak = eff
end

let volt = -1e30
let amp = -1e30
meas tran volt avg v(out5) from=0.3u to=0.5u
meas tran amp avg i(v.xl5.vh) from=0.3u to=0.5u
if volt < -1e29 | amp < -1e29
  echo "error: measure of load 5 failed"
  quit 1
end
let eff = 100 * volt * amp / available
echo "eff_load5_pct = $&eff"
if eff > eff_peak
  let eff_peak = eff
end

echo "eff_peak_pct = $&eff_peak"
quit 0
.endc
.end
