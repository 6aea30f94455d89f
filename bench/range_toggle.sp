* rhorail range change in regulation, no load, light then heavy again, then a heavy load 1 us later
.include ../spice/ldo.sp
.include lib/lightdrv.sp

.option trtol=1 chgtol=1e-15

vstep src 0 pwl(0 0 1u 0 1.01u {vdd})
rsrc src vrect 50
xstore vrect 0 cap_cmim w=816u l=816u
xbias vrect 0 ib_ea ib_pg bok ibias
xgood vrect 0 vref ib_pg bok en pgood
vref vrefsrc 0 0.4
rref vrefsrc vref 10k

* baseband raises LIGHT at 40 us and drops it at 80 us, 1 ns edges
vsel selsrc 0 pwl(0 {vlogic} 40u {vlogic} 40.001u 0 80u 0 80.001u {vlogic})
rsel selsrc sel 1k
xdrive sel light vout 0 lightdrv
xldo vrect 0 vout fb fb vref ib_ea en light pgood ldo
xload vout 0 cap_cmim w=258u l=258u

* a heavy-range load 1 us after LIGHT falls
iload vout 0 pwl(0 0 81u 0 81.001u 150u)

.control
set num_threads=1
save vrect vout xldo.light_h
tran 10n 120u

let before = -1e30
let high_light = -1e30
let low_light = -1e30
let high_heavy = -1e30
let low_heavy = -1e30
let settled = -1e30
let loaded = -1e30
let t_down = -1e30
let t_up = -1e30
meas tran before avg v(vout) from=35u to=40u
meas tran high_light max v(vout) from=40u to=80u
meas tran low_light min v(vout) from=40u to=80u
meas tran high_heavy max v(vout) from=80u to=81u
meas tran low_heavy min v(vout) from=80u to=81u
meas tran loaded min v(vout) from=81u to=120u
meas tran settled avg v(vout) from=115u to=120u
meas tran t_up when v(xldo.light_h)=v(vrect)/2 rise=1 from=40u
meas tran t_down when v(xldo.light_h)=v(vrect)/2 fall=1 from=80u
if before < -1e29 | high_light < -1e29 | low_light < -1e29 | high_heavy < -1e29 | low_heavy < -1e29 | settled < -1e29 | loaded < -1e29
  echo "error: output measure failed"
  quit 1
end
if t_up < -1e29 | t_down < -1e29
  echo "error: light_h did not follow LIGHT both ways"
  quit 1
end

let to_light_mv = max(high_light - before, before - low_light) * 1000
let to_heavy_mv = max(high_heavy - before, before - low_heavy) * 1000
let step_droop_mv = (before - loaded) * 1000
let light_delay_us = (t_up - 40u) * 1e6
let heavy_delay_us = (t_down - 80u) * 1e6
echo "vout_before_v = $&before"
echo "vout_settled_v = $&settled"
echo "to_light_mv = $&to_light_mv"
echo "to_heavy_mv = $&to_heavy_mv"
echo "step_droop_mv = $&step_droop_mv"
echo "light_delay_us = $&light_delay_us"
echo "heavy_delay_us = $&heavy_delay_us"
quit 0
.endc
.end
