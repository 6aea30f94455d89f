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

* Tens of thousands of RF periods at reltol 1e-4 take close to an hour, and the figures
* judged are a 4% window and microsecond times, so this run relaxes reltol and takes 22
* points an RF period.
.option reltol=1e-3

.control
set num_threads=1
save v(vrect) v(vout) v(pgood)
tran 50p 15u 0 50p uic

let t_pg = -1e30
let vout_end = -1e30
let vrect_low = -1e30
let pg_start = -1e30
meas tran pg_start find v(pgood) at=10n
meas tran t_pg when v(pgood)=0.65 rise=1
meas tran vout_end avg v(vout) from=14u to=15u
if pg_start < -1e29
  echo "error: measure pg_start failed"
  quit 1
end
if pg_start > 0.3
  echo "error: power-good was already high at the start, pg_start = $&pg_start"
  quit 1
end
if t_pg < -1e29
  echo "error: measure t_pg failed, power-good never rose"
  quit 1
end
meas tran vrect_low min v(vrect) from=$&t_pg to=15u
if vrect_low < -1e29
  echo "error: measure vrect_low failed"
  quit 1
end
if vout_end < -1e29
  echo "error: measure vout_end failed"
  quit 1
end

let t_pg_us = t_pg * 1e6
echo "t_pgood_us = $&t_pg_us"
echo "vrect_min_after_pg_v = $&vrect_low"
echo "vout_final = $&vout_end"
quit 0
.endc
.end
