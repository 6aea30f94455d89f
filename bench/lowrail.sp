* rhorail output at a 1.19 V rail after the power-good comparator's enable, heavy range, 10 uA
.include ../spice/ldo.sp
.include lib/lightdrv.sp

.option trtol=1 chgtol=1e-15

* up to 1.4 V so that the comparator trips, then down to the lowest rail left after the trip dip.
* the bench checks the enable, not the pin: the pin also needs the output good, which is what the
* row judges
vstep src 0 pwl(0 0 1u 0 1.01u 1.4 30u 1.4 35u 1.19)
rsrc src vrect 50
xstore vrect 0 cap_cmim w=816u l=816u
xbias vrect 0 ib_ea ib_pg bok ibias
xgood vrect 0 vref ib_pg bok en pgood
vref vrefsrc 0 0.4
rref vrefsrc vref 10k
vsel selsrc 0 {vlogic}
rsel selsrc sel 10k
xdrive sel light vout 0 lightdrv
xldo vrect 0 vout fb fb vref ib_ea en light pgood ldo
xload vout 0 cap_cmim w=258u l=258u
rload vout 0 100k

.control
set num_threads=1
save vrect vout en
tran 10n 60u

let output = -1e30
let rail = -1e30
let good = -1e30
meas tran output avg v(vout) from=55u to=60u
meas tran rail avg v(vrect) from=55u to=60u
meas tran good find v(en) at=60u
if output < -1e29 | rail < -1e29 | good < -1e29
  echo "error: output, rail or enable measure failed"
  quit 1
end
if good < 0.5 * rail
  echo "error: the enable fell at a $&rail V rail"
  quit 1
end
echo "rail_v = $&rail"
echo "vout_v = $&output"
quit 0
.endc
.end
