loadstep: small load steps in each range, overshoot of the local compensation loop
.include ../spice/ldo.sp
.include lib/lightdrv.sp

.option trtol=1 chgtol=1e-15
.param lightrange=1 base=0 step=2u

* rail
vdd src 0 pwl(0 0 0.1u 0 0.11u {vdd})
rsrc src vrect 50
xstore vrect 0 cap_cmim w=816u l=816u

* bias, power-good and reference
xbias vrect 0 ib_ea ib_pg bok ibias
xgood vrect 0 vref ib_pg bok en pgood
vref vrefsrc 0 0.4
rref vrefsrc vref 10k

vsel selsrc 0 {lightrange ? 0 : vlogic}
rsel selsrc sel 10k
xdrive sel light vout 0 lightdrv

xldo vrect 0 vout fb fb vref ib_ea en light pgood ldo
xload vout 0 cap_cmim w=258u l=258u

* a tenth of the range's maximum on top of the base, 1 ns edges
iload vout 0 pwl(0 {base} 60u {base} 60.001u {base + step})

.control
set num_threads=1
set wr_singlescale
compose ranges values 1 1 1 0 0 0
compose bases values 0 10u 18u 0 100u 180u
compose steps values 2u 2u 2u 20u 20u 20u
let index = 0
let fail = 0

foreach case light_0 light_mid light_full heavy_0 heavy_mid heavy_full
  let range = ranges[index]
  let base = bases[index]
  let step = steps[index]
  alterparam lightrange = $&range
  alterparam base = $&base
  alterparam step = $&step
  reset
  save vout xldo.light_h vrect
  tran 5n 80u 0 20n

  * range check at the step, a light case stuck in heavy would pass
  let lighth = -1
  let rail = -1
  meas tran lighth find v(xldo.light_h) at=59u
  meas tran rail find v(vrect) at=59u
  if range > 0.5
    if lighth < 0.7 * rail
      echo "error: case $case is not in the light range"
      let fail = 1
    end
  else
    if lighth > 0.3 * rail
      echo "error: case $case is not in the heavy range"
      let fail = 1
    end
  end

  linearize vout
  wrdata loadstep_{$case}.txt vout
  destroy all
  let index = index + 1
end

if fail > 0
  quit 1
end
quit 0
.endc
.end
