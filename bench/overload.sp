overload: output shorted for 10 us on a held-up rail, then released
.include ../spice/ldo.sp
.include lib/lightdrv.sp

.option trtol=1 chgtol=1e-15
.param lightrange=1

* rail
vdd src 0 pwl(0 0 1u 0 1.01u {vdd})
rsrc src vrect 50
xstore vrect 0 cap_cmim w=816u l=816u

* bias, power-good and reference
xbias vrect 0 ib_ea ib_pg bok ibias
xgood vrect 0 vref ib_pg bok en pgood
vref vrefsrc 0 0.4
rref vrefsrc vref 10k

vsel selsrc 0 {lightrange ? 0 : vlogic}
rsel selsrc sel 10k
xdrive sel light vout 0 lightdrv

xldo vrect 0 vout fb fb vref ib_ea en light pgood ldo
xload vout 0 cap_cmim w=258u l=258u

* 1 ohm short from 30 us to 40 us, a bench switch outside the regulator
.model short sw vt=0.5 vh=0.1 ron=1 roff=1e12
vshort ctl 0 pwl(0 0 30u 0 30.01u 1 40u 1 40.01u 0)
sshort vout 0 ctl 0 short

.control
set num_threads=1
compose ranges values 1 0
let index = 0
foreach case light heavy
  let range = ranges[index]
  alterparam lightrange = $&range
  reset
  save vout
  tran 5n 80u
  let peak = -1e30
  let late = -1e30
  meas tran peak max v(vout) from=40u to=80u
  meas tran late find v(vout) at=80u
  if peak < -1e29 | late < -1e29
    echo "error: overload measure failed in case $case"
    quit 1
  end
  echo "peak_{$case}_v = $&peak"
  echo "after_40us_{$case}_v = $&late"
  destroy all
  let index = index + 1
end
quit 0
.endc
.end
