window: thresholds of the output-good window, VOUT pushed up and pulled down slowly
.include ../spice/ldo.sp
.include lib/lightdrv.sp

.option trtol=1 chgtol=1e-15
.param vrail=1.8 lightrange=1 ipush=0 rpull=1g

* rail: up at 1 us, held, then lowered from 40 us to 140 us onto vrail
vdd src 0 pwl(0 0 1u 0 1.01u 1.8 40u 1.8 140u {vrail})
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
rload vout 0 1meg

* a bench current into VOUT, ramped from 40 us to 140 us, which the regulator cannot sink, and a
* load resistor that the pass device cannot hold up once the rail is low
ipush 0 vout pwl(0 0 40u 0 140u {ipush})
rpull vout 0 {rpull}

.control
set num_threads=1

* case: range, rail at the end, pushed current, pull-down resistor
compose c_light values 1 0
compose c_vrail values 1.8 1.27
compose c_ipush values 3u 0
compose c_rpull values 1g 600
let index = 0
foreach case upper lower
  let lightrange = c_light[index]
  let vrail = c_vrail[index]
  let ipush = c_ipush[index]
  let rpull = c_rpull[index]
  alterparam lightrange = $&lightrange
  alterparam vrail = $&vrail
  alterparam ipush = $&ipush
  alterparam rpull = $&rpull
  reset
  save vout pgood en xldo.okb vrect
  tran 10n 140u 0 50n

  let okmid = v(xldo.okb) - 0.5 * v(vrect)
  let before = -1e30
  meas tran before find okmid at=39u
  if before > 0
    echo "error: the output is not good before the ramp in case $case"
    quit 1
  end
  let trip = -1e30
  meas tran trip when okmid=0 rise=1 from=40u
  if trip < -1e29
    echo "error: the output never left the window in case $case"
    quit 1
  end
  let level = -1e30
  let enable = -1e30
  meas tran level find v(vout) at=$&trip
  meas tran enable find v(en) at=$&trip
  if enable < 0.5 * v(vrect)[length(time) - 1]
    echo "error: the enable fell before the output left the window in case $case"
    quit 1
  end
  echo "vout_{$case}_v = $&level"
  destroy all
  let index = index + 1
end
quit 0
.endc
.end
