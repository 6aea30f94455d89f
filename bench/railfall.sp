railfall: output and power-good while the harvested rail moves
.include ../spice/ldo.sp
.include lib/lightdrv.sp

.option trtol=1 chgtol=1e-15
.param lightrange=0 rload=50k trise=10n vhigh=3.0 tfall=10n vlow=1.4 tdown=30u topen=1

* 0 runs the rows' cases, 1 the stress record's, 2 the rows' two 10 ns falls alone
.param cases=0
.csparam cases={cases}

* rail: a rise at 1 us to vhigh, a fall at tdown to vlow, through 50 ohm onto the storage
vdd src 0 pwl(0 0 1u 0 {1u + trise} {vhigh} {tdown} {vhigh} {tdown + tfall} {vlow})
.model source sw vt=0.5 vh=0.1 ron=50 roff=1e12
vopen ctl 0 pwl(0 1 {topen} 1 {topen + 10n} 0)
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

if abs(cases) > 0.01 & abs(cases - 1) > 0.01 & abs(cases - 2) > 0.01
  echo "error: no case table cases = $&cases; 0 runs the rows, 1 the stress record, 2 the two 10 ns falls"
  quit 1
end

* case: range, load, rise time, high rail, low rail, fall time, fall start, source open, end, power-good
* edges, largest step
if cases < 0.5
  set caselist = ( fall10n_light fall1u_light fall4u_light fall10n_heavy fall1u_heavy fall4u_heavy rundown_heavy rise1vus_light rise1vms_light rise1vus_heavy rise1vms_heavy )
  compose c_light values 1 1 1 0 0 0 0 1 1 0 0
  compose c_rload values 1meg 1meg 1meg 50k 50k 50k 5k 1meg 1meg 50k 50k
  compose c_trise values 10n 10n 10n 10n 10n 10n 10n 1.8u 1.8m 1.8u 1.8m
  compose c_vhigh values 3.0 3.0 3.0 3.0 3.0 3.0 1.8 1.8 1.8 1.8 1.8
  compose c_vlow values 1.4 1.4 1.4 1.4 1.4 1.4 1.8 1.8 1.8 1.8 1.8
  compose c_tfall values 10n 1u 4u 10n 1u 4u 10n 10n 10n 10n 10n
  compose c_tdown values 40u 40u 40u 40u 40u 40u 1 1 1 1 1
  compose c_topen values 1 1 1 1 1 1 40u 1 1 1 1
  compose c_tstop values 65u 65u 70u 65u 65u 70u 55u 45u 1.83m 45u 1.83m
  compose c_edges values 1 1 1 1 1 1 2 1 1 1 1
  compose c_step values 5n 5n 5n 5n 5n 5n 5n 5n 100n 5n 100n
end
if cases > 1.5
  * the rows' two 10 ns falls alone, the shortest cases, for the planted supervisor fault
  set caselist = ( fall10n_light fall10n_heavy )
  compose c_light values 1 0
  compose c_rload values 1meg 50k
  compose c_trise values 10n 10n
  compose c_vhigh values 3.0 3.0
  compose c_vlow values 1.4 1.4
  compose c_tfall values 10n 10n
  compose c_tdown values 40u 40u
  compose c_topen values 1 1
  compose c_tstop values 65u 65u
  compose c_edges values 1 1
  compose c_step values 5n 5n
end
if abs(cases - 1) < 0.5
  * stress record: falls of 100 ns and 1 ms, a run-down at three times the heavy range and one in the
  * light range, and falls below the operating range, where power-good must fall
  set caselist = ( fall100n_light fall100n_heavy fall1ms_light fall1ms_heavy rundown600u_heavy rundown20u_light below1u_light below1u_heavy below1ms_heavy )
  compose c_light values 1 0 1 0 0 1 1 0 0
  compose c_rload values 1meg 50k 1meg 50k 1.67k 50k 1meg 50k 50k
  compose c_trise values 10n 10n 10n 10n 10n 10n 10n 10n 10n
  compose c_vhigh values 3.0 3.0 3.0 3.0 1.8 1.8 3.0 3.0 3.0
  compose c_vlow values 1.4 1.4 1.4 1.4 1.8 1.8 0.9 0.9 0.9
  compose c_tfall values 100n 100n 1m 1m 10n 10n 1u 1u 1m
  compose c_tdown values 40u 40u 40u 40u 1 1 40u 40u 40u
  compose c_topen values 1 1 1 1 40u 40u 1 1 1
  compose c_tstop values 65u 65u 1.07m 1.07m 48u 120u 65u 65u 1.065m
  compose c_edges values 1 1 1 1 2 2 2 2 2
  compose c_step values 5n 5n 100n 100n 5n 20n 5n 5n 100n
end
let index = 0
let low_all = 1e30
let high_all = -1e30
let recover_all = -1e30
let extra_all = 0
foreach case $caselist
  let lightrange = c_light[index]
  let rload = c_rload[index]
  let trise = c_trise[index]
  let vhigh = c_vhigh[index]
  let vlow = c_vlow[index]
  let tfall = c_tfall[index]
  let tdown = c_tdown[index]
  let topen = c_topen[index]
  let tstop = c_tstop[index]
  let expected = c_edges[index]
  let stride = c_step[index]
  alterparam lightrange = $&lightrange
  alterparam rload = $&rload
  alterparam trise = $&trise
  alterparam vhigh = $&vhigh
  alterparam vlow = $&vlow
  alterparam tfall = $&tfall
  alterparam tdown = $&tdown
  alterparam topen = $&topen
  reset
  save vrect vout pgood
  tran $&stride $&tstop

  let tend = time[length(time) - 1]
  if tend < tstop - 1n
    echo "error: transient stopped at $&tend s in case $case"
    quit 1
  end

  * the pin swings from 0 to vout, and counts as high above half of vout and above 0.1 V
  let high = (v(pgood) gt (0.5 * v(vout))) * (v(pgood) gt 0.1)
  if vecmax(high) < 0.5
    echo "error: PGOOD never rose in case $case"
    quit 1
  end
  let points = length(high)
  let steps = high[1,points-1] - high[0,points-2]
  * the count is rebuilt from a mean, so it is rounded to a whole number before it is compared
  let edges = floor(mean(abs(steps)) * (points - 1) + 0.5)
  * a missing edge (power-good that never falls on a run-down) counts as much as an extra one
  let extra = abs(edges - expected)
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

  * falls: power-good up before the fall, the rail down to vlow, the output back in its band
  if tdown < tstop
    let before = -1e30
    let before_out = -1e30
    meas tran before find v(pgood) at=$&tdown
    meas tran before_out find v(vout) at=$&tdown
    if before < 0.5 * before_out | before < 0.1
      echo "error: PGOOD not high when the rail fell in case $case"
      quit 1
    end
    let settle = -1e30
    let target = vlow + 0.01
    meas tran settle when v(vrect)=$&target fall=1 from=$&tdown
    if settle < -1e29
      echo "error: the rail never fell to $&vlow V in case $case"
      quit 1
    end
    * below the operating range the output cannot regulate, and only power-good is judged
    if vlow > 1.39
      let outside = ((v(vout) lt 0.96) + (v(vout) gt 1.04)) * (time gt settle)
      let last = vecmax(outside * time)
      let recover = 0
      if last > settle
        let recover = (last - settle) * 1e6
      end
      echo "recover_{$case}_us = $&recover"
      if recover > recover_all
        let recover_all = recover
      end
    end
  end

  * run-down: the storage must have run below the comparator's falling threshold
  if topen < tstop
    let floor = 1e30
    meas tran floor min v(vrect) from=$&topen to=$&tstop
    if floor > 1.1
      echo "error: the rail never ran down below 1.1 V in case $case, lowest $&floor V"
      quit 1
    end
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
