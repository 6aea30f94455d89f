droop: regulator droop on a heavy-range load step
.include ../spice/ldo.sp
.include lib/lightdrv.sp

* the series resistance of the kit capacitors makes the rail and the output stiff, and with the
* default trtol and chgtol the time step collapses at the power-good edge, at 1.4 V in some
* mismatch samples
.option trtol=1 chgtol=1e-15

* rail
vdd src 0 pwl(0 0 0.1u 0 0.11u {vdd})
rsrc src vrect 50
xstore vrect 0 cap_cmim w=816u l=816u

* bias, power-good and reference
xbias vrect 0 ib_ea ib_pg bok ibias
xgood vrect 0 vref ib_pg bok en pgood
vref vrefsrc 0 0.4
rref vrefsrc vref 10k

* heavy range
vsel selsrc 0 {vlogic}
rsel selsrc sel 10k
xdrive sel light vout 0 lightdrv

xldo vrect 0 vout fb fb vref ib_ea en light pgood ldo
xload vout 0 cap_cmim w=258u l=258u

* 10 to 150 uA with 1 ns edges
iload vout 0 pwl(0 10u 30u 10u 30.001u 150u)

.control
set num_threads=1
save vout
tran 10n 45u

let before = -1e30
let lowest = -1e30
meas tran before avg v(vout) from=29u to=30u
meas tran lowest min v(vout) from=30u to=45u
if before < -1e29 | lowest < -1e29
  echo "error: droop measure failed"
  quit 1
end
let droop_mv = (before - lowest) * 1000
echo "droop_mv = $&droop_mv"
quit 0
.endc
.end
