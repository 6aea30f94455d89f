* rhorail cold start from an empty rail, RF on, heavy range, 100 kohm load (10 uA at 1.0 V)
.include ../spice/match915.sp
.include ../spice/ldo.sp
.include ../spice/rhorail.sp
.include lib/lightdrv.sp

* balanced 50 ohm source, 251 uW available
vsp srcp 0 sin(0 0.1585 915e6)
vsn srcn 0 sin(0 -0.1585 915e6)
rsp srcp inp 25
rsn srcn inn 25
xmatch inp inn rfp rfn match915

xtop rfp rfn vrect vout vref light pgood 0 rhorail

vref vrefsrc 0 0.4
rref vrefsrc vref 10k

* baseband asks for the heavy range
vsel selsrc 0 {vlogic}
rsel selsrc sel 10k
xdrv sel light vout 0 lightdrv

xload vout 0 cap_cmim w=258u l=258u
rload vout 0 100k

* every node starts at 0: empty storage, every block unpowered

* Tens of thousands of RF periods at reltol 1e-4 take close to an hour, and the figures
* are microsecond times and a 4% window, so this run relaxes reltol and takes trapezoidal
* steps of at most 100 ps (11 an RF period), as the chain bench does.
.option reltol=1e-3 method=trap

.control
set num_threads=1
save v(vrect) v(vout) v(pgood) v(xtop.en)

* The run stops every microsecond to print a progress line, and ends 3 us after the tick at
* which the power-good pin is first seen high, or at 60 us.
let tlimit = 60u
let tick = 1
while tick * 1u < tlimit + 0.5u
  let mark = tick * 1u
  stop when time = $&mark
  let tick = tick + 1
end
tran 100p $&tlimit 0 100p uic

let tend = tlimit
let seen = 0
let tick = 1
while tick * 1u < tlimit + 0.5u
  let last = length(time) - 1
  let now = time[last]
  if now < tick * 1u - 1p
    echo "error: coldstart: the transient stopped at $&now s"
    quit 1
  end
  let rail_now = v(vrect)[last]
  let out_now = v(vout)[last]
  let pg_now = v(pgood)[last]
  echo "coldstart: $&tick of at most 60 us, rail $&rail_now V, output $&out_now V, power-good $&pg_now V"
  if seen < 0.5
    if pg_now > 0.5 * out_now & pg_now > 0.1
      let seen = 1
      let tend = (tick + 3) * 1u
      if tend > tlimit
        let tend = tlimit
      end
    end
  end
  if now > tend - 1p
    break
  end
  resume
  let tick = tick + 1
end
let now = time[length(time) - 1]
if now < tend - 1p
  echo "error: coldstart: the transient stopped at $&now s, before $&tend s"
  quit 1
end
if seen < 0.5
  echo "error: coldstart: power-good never rose within $&tlimit s"
  quit 1
end

let t_pg = -1e30
let t_en = -1e30
let vout_end = -1e30
let vrect_low = -1e30
let pg_start = -1e30
let t_out = -1e30
let vout_pg_lo = -1e30
let tavg = tend - 0.5u
meas tran pg_start find v(pgood) at=10n
meas tran t_en when v(xtop.en)=0.65 rise=1
* the pin swings from 0 to vout, and counts as high above half of vout and above 0.1 V
let pg_over = v(pgood) - 0.5 * v(vout) - 0.1 * (v(vout) lt 0.2)
meas tran t_pg when pg_over=0 rise=1
meas tran vout_end avg v(vout) from=$&tavg to=$&tend
meas tran t_out when v(vout)=0.95 rise=1
if pg_start < -1e29
  echo "error: coldstart: measure pg_start failed"
  quit 1
end
if pg_start > 0.3
  echo "error: coldstart: power-good was already high at the start, pg_start = $&pg_start"
  quit 1
end
if t_en < -1e29
  echo "error: coldstart: measure t_en failed, the enable never rose"
  quit 1
end
if t_pg < -1e29
  echo "error: coldstart: measure t_pg failed, power-good never rose"
  quit 1
end
meas tran vrect_low min v(vrect) from=$&t_en to=$&tend
meas tran vout_pg_lo min v(vout) from=$&t_pg to=$&tend
if vrect_low < -1e29
  echo "error: coldstart: measure vrect_low failed"
  quit 1
end
if vout_pg_lo < -1e29
  echo "error: coldstart: measure vout_pg_lo failed"
  quit 1
end
if vout_end < -1e29
  echo "error: coldstart: measure vout_end failed"
  quit 1
end
if t_out < -1e29
  echo "error: coldstart: measure t_out failed, the output never reached 0.95 V"
  quit 1
end

let t_en_us = t_en * 1e6
let t_pg_us = t_pg * 1e6
let t_out_us = t_out * 1e6
echo "t_enable_us = $&t_en_us"
echo "t_pgood_us = $&t_pg_us"
echo "vrect_min_after_enable_v = $&vrect_low"
echo "t_vout95_us = $&t_out_us"
echo "vout_min_after_pgood_v = $&vout_pg_lo"
echo "vout_final_v = $&vout_end"
quit 0
.endc
.end
