powerup: first start from an empty storage onto a rail of {vdd}, each range and load
.include ../spice/ldo.sp
.include lib/lightdrv.sp

.option trtol=1 chgtol=1e-15
.param lightrange=0 rload=1g trise=10n
.csparam vdd={vdd}

* rail: a rise at 1 us to vdd, through 50 ohm onto the storage
vrail src 0 pwl(0 0 1u 0 {1u + trise} {vdd})
rsrc src vrect 50
xstore vrect 0 cap_cmim w=816u l=816u

xbias vrect 0 ib_ea ib_pg bok ibias
xgood vrect 0 vref ib_pg bok en pgood
vref vrefsrc 0 0.4
rref vrefsrc vref 10k

vsel selsrc 0 {lightrange ? 0 : vlogic}
rsel selsrc sel 10k
xdrive sel light vout 0 lightdrv

xldo vrect 0 vout fb fb vref ib_ea en light pgood ldo
xload vout 0 cap_cmim w=258u l=258u
* 1 gohm stands for the divider-only load, since the output can collapse
rload vout 0 {rload}
xwire pgood 0 cap_cmim w=3.6u l=3.6u

.control
set num_threads=1

if vdd < 1.39 | vdd > 3.01
  echo "error: rail $&vdd V is outside 1.4 to 3.0 V"
  quit 1
end

* cases: rail rise (10 ns, or 0 for 1 V/us), range, load
set caselist = ( step_light_none step_light_1u step_heavy_none step_heavy_20u ramp_light_none ramp_light_1u ramp_heavy_none ramp_heavy_20u )
compose c_trise values 10n 10n 10n 10n 0 0 0 0
compose c_light values 1 1 0 0 1 1 0 0
compose c_rload values 1g 1meg 1g 50k 1g 1meg 1g 50k

* power-good must be up within tlimit, and the run goes on for thold after it
let tlimit = 150u
let thold = 10u

let index = 0
let low_all = 1e30
let high_all = -1e30
let extra_all = 0
foreach case $caselist
  let lightrange = c_light[index]
  let rload = c_rload[index]
  let trise = c_trise[index]
  if trise < 1n
    let trise = vdd * 1u
  end
  alterparam lightrange = $&lightrange
  alterparam rload = $&rload
  alterparam trise = $&trise
  reset

  * stop at the first power-good rise, then go on for the hold. stop compares with a constant, so
  * 0.5 V stands for half the output
  delete all
  save vrect vout pgood
  stop when v(pgood) > 0.5
  tran 5n $&tlimit 0 20n
  let trip = time[length(time) - 1]
  if trip > tlimit - 1n
    echo "error: PGOOD never rose in case $case"
    quit 1
  end
  let pin = v(pgood)[length(time) - 1]
  if pin < 0.5
    echo "error: transient stopped at $&trip s in case $case"
    quit 1
  end
  let tend = trip + thold
  delete all
  stop when time > $&tend
  resume
  let tlast = time[length(time) - 1]
  if tlast < tend
    echo "error: transient stopped at $&tlast s in case $case"
    quit 1
  end

  * power-good counts as high above half the output and above 0.1 V
  let high = (v(pgood) gt (0.5 * v(vout))) * (v(pgood) gt 0.1)
  if vecmax(high) < 0.5
    echo "error: PGOOD never rose in case $case"
    quit 1
  end
  let points = length(high)
  let steps = high[1,points-1] - high[0,points-2]
  * the count is rebuilt from a mean, so it is rounded before it is compared
  let edges = floor(mean(abs(steps)) * (points - 1) + 0.5)
  let extra = abs(edges - 1)
  let rise = vecmin(time[1,points-1] + (steps lt 0.5)) * 1e6
  echo "pg_edges_{$case} = $&edges"
  echo "t_pg_{$case}_us = $&rise"
  if extra > extra_all
    let extra_all = extra
  end

  let low = vecmin(v(vout) + 10 * (1 - high))
  let top = vecmax(v(vout) - 10 * (1 - high))
  echo "vout_min_pg_{$case}_v = $&low"
  echo "vout_max_pg_{$case}_v = $&top"
  if low < low_all
    let low_all = low
  end
  if top > high_all
    let high_all = top
  end

  destroy all
  let index = index + 1
end

echo "vout_min_pg_v = $&low_all"
echo "vout_max_pg_v = $&high_all"
echo "pg_extra_edges = $&extra_all"
quit 0
.endc
.end
