railrise: output and power-good while the harvested rail steps up from a regulating state
.include ../spice/ldo.sp
.include lib/lightdrv.sp

.option trtol=1 chgtol=1e-15
.param lightrange=0 rload=50k vlow=1.4 vhigh=3.0 tstep=50u trise=10n

* rail: up to vlow at 1 us, then a step to vhigh at tstep, through 50 ohm onto the storage
vdd src 0 pwl(0 0 1u 0 1.01u {vlow} {tstep} {vlow} {tstep + trise} {vhigh})
.model source sw vt=0.5 vh=0.1 ron=50 roff=1e12
vclose ctl 0 1
ssource src vrect ctl 0 source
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
rload vout 0 {rload}
xwire pgood 0 cap_cmim w=3.6u l=3.6u

.control
set num_threads=1

* case: range, load, rise time, end
set caselist = ( rise10n_light rise1u_light rise10n_heavy rise1u_heavy )
compose c_light values 1 1 0 0
compose c_rload values 1meg 1meg 50k 50k
compose c_trise values 10n 1u 10n 1u
compose c_tstop values 80u 81u 80u 81u

* power-good rises 35 us into the light range's power-up at slow; the step waits for it with room to spare
let tstep = 50u
let vhigh = 3.0
* a 50 ns ceiling on the time step gave the 10 ns light rise within 0.1 mV of a 5 ns one, in a third of the time
let ceiling = 50n
let index = 0
let low_all = 1e30
let high_all = -1e30
let recover_all = -1e30
let extra_all = 0
foreach case $caselist
  let lightrange = c_light[index]
  let rload = c_rload[index]
  let trise = c_trise[index]
  let tstop = c_tstop[index]
  alterparam lightrange = $&lightrange
  alterparam rload = $&rload
  alterparam trise = $&trise
  alterparam tstep = $&tstep
  alterparam vhigh = $&vhigh
  reset
  save vrect vout pgood
  tran 5n $&tstop 0 $&ceiling

  let tend = time[length(time) - 1]
  if tend < tstop - 1n
    echo "error: transient stopped at $&tend s in case $case"
    quit 1
  end

  let high = (v(pgood) gt (0.5 * v(vout))) * (v(pgood) gt 0.1)
  if vecmax(high) < 0.5
    echo "error: PGOOD never rose in case $case"
    quit 1
  end
  let pg_rise = -1e30
  meas tran pg_rise when high=0.5 rise=1
  if pg_rise < -1e29
    echo "error: no PGOOD rise time in case $case"
    quit 1
  end
  let pg_rise_us = pg_rise * 1e6
  echo "t_pgood_{$case}_us = $&pg_rise_us"

  * power-good and a regulated output before the step
  let pg_before = -1e30
  let out_before = -1e30
  meas tran pg_before find v(pgood) at=$&tstep
  meas tran out_before find v(vout) at=$&tstep
  if pg_before < 0.5 * out_before | pg_before < 0.1
    echo "error: PGOOD not high before the rail step in case $case, $&pg_before V"
    quit 1
  end
  if out_before < 0.96 | out_before > 1.04
    echo "error: the output does not regulate before the rail step in case $case, $&out_before V"
    quit 1
  end

  * one rise, and no fall on the step
  let points = length(high)
  let steps = high[1,points-1] - high[0,points-2]
  let edges = floor(mean(abs(steps)) * (points - 1) + 0.5)
  let extra = abs(edges - 1)
  echo "pg_edges_{$case} = $&edges"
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

  * recovery, counted from the rail within 10 mV of vhigh
  let settle = -1e30
  let target = vhigh - 0.01
  meas tran settle when v(vrect)=$&target rise=1 from=$&tstep
  if settle < -1e29
    echo "error: the rail never rose to $&vhigh V in case $case"
    quit 1
  end
  let outside = ((v(vout) lt 0.96) + (v(vout) gt 1.04)) * (time gt settle)
  let last = vecmax(outside * time)
  let recover = 0
  if last > settle
    let recover = (last - settle) * 1e6
  end
  * an output still out of its band at the end reads the whole window, which is past the row's limit
  echo "recover_{$case}_us = $&recover"
  if recover > recover_all
    let recover_all = recover
  end

  destroy all
  let index = index + 1
end

echo "vout_min_pg_v = $&low_all"
echo "vout_max_pg_v = $&high_all"
echo "recover_us = $&recover_all"
echo "pg_extra_edges = $&extra_all"
quit 0
.endc
.end
