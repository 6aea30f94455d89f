* rhorail whole chain from a 1.2 V preset rail, RF on, heavy range, 100 kohm load (10 uA at 1.0 V)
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

* Storage and rectifier taps are preset in equal quarters and every other node starts at 0,
* so the run takes no operating point: with the rail forced, newton falls back to a transient
* operating point that drains the storage. The kit capacitors' inner plates are set as well.
.ic v(vrect)=1.2 v(xtop.xstore.1)=1.2
.ic v(xtop.xrect.out1)=0.3 v(xtop.xrect.xh1.1)=0.3 v(xtop.xrect.out2)=0.6 v(xtop.xrect.xh2.1)=0.6
.ic v(xtop.xrect.out3)=0.9 v(xtop.xrect.xh3.1)=0.9

* Tens of thousands of RF periods at reltol 1e-4 take close to an hour. The row judges the
* output within a 4% window once it regulates, so the run relaxes reltol and takes trapezoidal
* steps of at most 100 ps, about eleven an RF period.
.option reltol=1e-3 method=trap

.control
set num_threads=1
save v(vrect) v(vout) v(pgood) v(xtop.en)

* The run stops every microsecond to print a progress line, and ends 5 us after the tick at
* which the enable (the power-good comparator's output inside the IP) is first seen high. The
* power-good pin follows the enable only after the output has been good for its hold time,
* about 10 us at tt, which the rail-fall and cold-start benches cover; this run does not wait
* for it.
let tlimit = 20u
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
    echo "error: chain: the transient stopped at $&now s"
    quit 1
  end
  let rail_now = v(vrect)[last]
  let out_now = v(vout)[last]
  let en_now = v(xtop.en)[last]
  echo "chain: $&tick of at most 20 us, rail $&rail_now V, output $&out_now V, enable $&en_now V"
  if seen < 0.5
    if en_now > 0.65
      let seen = 1
      let tend = (tick + 5) * 1u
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
  echo "error: chain: the transient stopped at $&now s, before $&tend s"
  quit 1
end
if seen < 0.5
  echo "error: chain: the enable never rose within $&tlimit s"
  quit 1
end

let t_en = -1e30
let en_start = -1e30
let vout_end = -1e30
let vout_lo = -1e30
let vout_hi = -1e30
let vrect_low = -1e30
let pg_end = -1e30
meas tran en_start find v(xtop.en) at=10n
* at the fast corner the enable pulses for about 0.3 us from the preset start, before the
* comparator is biased, so its rise is read from 0.5 us
meas tran t_en when v(xtop.en)=0.65 rise=1 td=0.5u
let tavg = tend - 0.5u
meas tran vout_end avg v(vout) from=$&tavg to=$&tend
meas tran vout_lo min v(vout) from=$&tavg to=$&tend
meas tran vout_hi max v(vout) from=$&tavg to=$&tend
meas tran pg_end find v(pgood) at=$&tend
if en_start < -1e29
  echo "error: chain: measure en_start failed"
  quit 1
end
if t_en < -1e29
  echo "error: chain: measure t_en failed, the enable never rose after 0.5 us"
  quit 1
end
if vout_end < -1e29
  echo "error: chain: measure vout_end failed"
  quit 1
end
if vout_lo < -1e29
  echo "error: chain: measure vout_lo failed"
  quit 1
end
if vout_hi < -1e29
  echo "error: chain: measure vout_hi failed"
  quit 1
end
if pg_end < -1e29
  echo "error: chain: measure pg_end failed"
  quit 1
end
meas tran vrect_low min v(vrect) from=$&t_en to=$&tend
if vrect_low < -1e29
  echo "error: chain: measure vrect_low failed"
  quit 1
end

let t_en_us = t_en * 1e6
let tend_us = tend * 1e6
echo "t_enable_us = $&t_en_us"
echo "t_end_us = $&tend_us"
echo "vrect_min_after_enable_v = $&vrect_low"
let vout_span = vout_hi - vout_lo
echo "vout_span_end_v = $&vout_span"
echo "pgood_at_end_v = $&pg_end"
echo "vout_final = $&vout_end"
quit 0
.endc
.end
