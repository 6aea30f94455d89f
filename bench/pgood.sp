pgood: power-good thresholds on a slow rail ramp

* rail, 0 to 1.8 v and back to 1.0 v at 10 mv/us
vsrc src 0 pwl(0 0 10u 0 190u 1.8 200u 1.8 280u 1.0 300u 1.0)
rsrc src vrect 50
xcstore vrect 0 cap_cmim w=816.5u l=816.5u
vpgood vrect vrpg 0

* reference
vref sref 0 0.4
rref sref ref 10k

xbias vrect 0 ibea ibpg bok ibias
xtermea ibea ibea vrect vrect sg13_hv_pmos w=1u l=2u
xpgood vrpg 0 ref ibpg bok en pgood

* enable input of the regulator
xcen en 0 cap_cmim w=5.77u l=5.77u

.control
set num_threads=1
save vrect en vpgood#branch
tran 100n 300u

let level = v(en) - 0.5 * v(vrect)
let rise = -1e30
let fall = -1e30
let ipg = -1e30
let tstart = -1e30
meas tran tstart when v(vrect)=0.1 rise=1
if tstart < -1e29
  echo "error: rail never reached 0.1 V"
  quit 1
end
meas tran rise find v(vrect) when level=0 rise=1 from=$&tstart
meas tran fall find v(vrect) when level=0 fall=1 from=$&tstart
meas tran ipg avg i(vpgood) from=195u to=200u
if rise < -1e29
  echo "error: rise_v, EN never rose"
  quit 1
end
if fall < -1e29
  echo "error: fall_v, EN never fell"
  quit 1
end
if ipg < -1e29
  echo "error: idd_ua not measured"
  quit 1
end

* edges count only once the rail is above 0.1 v, where a logic level means something
let high = (level gt 0) * (v(vrect) gt 0.1)
let points = length(high)
let steps = high[1,points-1] - high[0,points-2]
let edges = mean(abs(steps)) * (points - 1)
let rise_v = rise
let fall_v = fall
let hyst_v = rise - fall
let idd_ua = ipg * 1e6
let pg_edges = edges
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hyst_v = $&hyst_v"
echo "idd_ua = $&idd_ua"
echo "pg_edges = $&pg_edges"
if abs(edges - 2) > 0.01
  echo "error: pg_edges, EN switched $&pg_edges times, expected 2"
  quit 1
end
quit 0
.endc

.end
