ldo_dc: regulator output over load in each range
.include ../spice/ldo.sp
.include lib/lightdrv.sp

* the series resistance of the kit capacitors makes the rail and the output stiff, and with the
* default trtol and chgtol the time step collapses at the power-good edge, at 1.4 V in some
* mismatch samples
.option trtol=1 chgtol=1e-15

* rail
vdd src 0 pwl(0 0 0.1u 0 0.11u {vdd})
rsrc src vrect 50
xstore vrect 0 cap_cmim w=816u l=816u

* bias, power-good and reference
xbias vrect 0 ib_ea ib_pg bok ibias
xgood vrect 0 vref ib_pg bok en pgood
vref vrefsrc 0 0.4
rref vrefsrc vref 10k

* heavy range until 70 us, light after
vsel selsrc 0 pwl(0 {vlogic} 70u {vlogic} 70.01u 0)
rsel selsrc sel 10k
xdrive sel light vout 0 lightdrv

xldo vrect 0 vout fb fb vref ib_ea en light pgood ldo
xload vout 0 cap_cmim w=258u l=258u

* load steps of 0, 100 and 200 uA heavy, then 0, 10 and 20 uA light
iload vout 0 pwl(0 0 30u 0 30.1u 100u 50u 100u 50.1u 200u 70u 200u 70.1u 0
+ 120u 0 120.1u 10u 150u 10u 150.1u 20u 180u 20u)

.control
set num_threads=1
save vout vrect xldo.light_h xldo.xcore.taile xldo.xcore.tail
* steps of at most 100 ns; against 20 ns they moved no output value by more than 0.5 uV (tt, 1.4 V,
* one mismatch sample, both step sizes run) and take half the time
tran 100n 182u

* output at the end of each step
let fail = 0
let heavy = vector(3)
let light = vector(3)
let index = 0
foreach stop 30u 50u 70u
  let value = -1e30
  meas tran value find v(vout) at=$stop
  if value < -1e29
    echo "error: measure of vout at $stop failed"
    quit 1
  end
  let heavy[index] = value
  let index = index + 1
end
let index = 0
foreach stop 120u 150u 180u
  let value = -1e30
  meas tran value find v(vout) at=$stop
  if value < -1e29
    echo "error: measure of vout at $stop failed"
    quit 1
  end
  let light[index] = value
  let index = index + 1
end

* range check at the end of each range
compose lights values 0 1
let index = 0
foreach range heavy light
  let stop = 70u + 110u * index
  let lighth = -1e30
  let taila = -1e30
  let tailb = -1e30
  let rail = -1e30
  meas tran lighth find v(xldo.light_h) at=$&stop
  meas tran taila find v(xldo.xcore.taile) at=$&stop
  meas tran tailb find v(xldo.xcore.tail) at=$&stop
  meas tran rail find v(vrect) at=$&stop
  if lighth < -1e29 | taila < -1e29 | tailb < -1e29 | rail < -1e29
    echo "error: range measure in the $range range failed"
    quit 1
  end
  let tail = (taila - tailb) / 20.4k * 1e6
  echo "lighth_{$range}_v = $&lighth"
  echo "tail_{$range}_ua = $&tail"
  if lights[index] > 0.5
    if lighth < 0.7 * rail | tail > 0.8
      echo "error: regulator is not in the light range"
      let fail = 1
    end
  else
    if lighth > 0.3 * rail | tail < 1.2
      echo "error: regulator is not in the heavy range"
      let fail = 1
    end
  end
  let index = index + 1
end
if fail > 0
  quit 1
end

let vout_min_heavy = vecmin(heavy)
let vout_max_heavy = vecmax(heavy)
let vout_min_light = vecmin(light)
let vout_max_light = vecmax(light)
echo "vout_min_light = $&vout_min_light"
echo "vout_max_light = $&vout_max_light"
echo "vout_min_heavy = $&vout_min_heavy"
echo "vout_max_heavy = $&vout_max_heavy"
quit 0
.endc
.end
