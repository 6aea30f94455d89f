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
* judged are a 4% window and microsecond times, so this run relaxes reltol and takes 22
* points an RF period.
.option reltol=1e-3

.control
set num_threads=1
save v(vrect) v(vout) v(pgood) v(xtop.en)
tran 50p 40u 0 50p uic

let t_pg = -1e30
let t_en = -1e30
let vout_end = -1e30
let vrect_low = -1e30
let pg_start = -1e30
let t_out = -1e30
meas tran pg_start find v(pgood) at=10n
meas tran t_en when v(xtop.en)=0.65 rise=1
meas tran t_pg when v(pgood)=0.65 rise=1
meas tran vout_end avg v(vout) from=39u to=40u
meas tran t_out when v(vout)=0.95 rise=1
if pg_start < -1e29
  echo "error: measure pg_start failed"
  quit 1
end
if pg_start > 0.3
  echo "error: power-good was already high at the start, pg_start = $&pg_start"
  quit 1
end
if t_en < -1e29
  echo "error: measure t_en failed, the enable never rose"
  quit 1
end
if t_pg < -1e29
  echo "error: measure t_pg failed, power-good never rose"
  quit 1
end
meas tran vrect_low min v(vrect) from=$&t_en to=40u
if vrect_low < -1e29
  echo "error: measure vrect_low failed"
  quit 1
end
if vout_end < -1e29
  echo "error: measure vout_end failed"
  quit 1
end

if t_out < -1e29
  echo "error: measure t_out failed, the output never reached 0.95 V"
  quit 1
end

let t_en_us = t_en * 1e6
let t_pg_us = t_pg * 1e6
let t_out_us = t_out * 1e6
echo "t_enable_us = $&t_en_us"
echo "t_pgood_us = $&t_pg_us"
echo "vrect_min_after_enable_v = $&vrect_low"
echo "t_vout95_us = $&t_out_us"
echo "vout_final_v = $&vout_end"
quit 0
.endc
.end
