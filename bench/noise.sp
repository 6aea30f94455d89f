* rhorail output noise from 1 kHz to 10 MHz, heavy range, estimate from .noise
.include ../spice/ldo.sp
.include lib/lightdrv.sp
.include lib/core_nodeset.sp

.option trtol=1 chgtol=1e-15
.param rload=1t

vdd src 0 dc {vdd} ac 1
rsrc src vrect 50
xstore vrect 0 cap_cmim w=816u l=816u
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
rload vout 0 {rload}

* the latches have two states at the operating point, so newton is pointed at the enabled heavy one
.nodeset v(vout)=1 v(en)={vdd} v(pgood)=1 v(bok)={vdd} v(light)=0 v(xldo.light_h)=0
+ v(xldo.xa)={vdd} v(xldo.xb)=0 v(xldo.ok)={vdd} v(xldo.okb)=0 v(xldo.held)={vdd} v(xldo.pgr)=0

.control
set num_threads=1
* where newton fails the transient operating point takes over; its default 10 us can leave the loop
* unsettled at the slow corner, so it runs for 200 us
optran 1 1 1 1u 200u 0
compose loads values 1e12 5e3
let index = 0
let worst = 0
let fail = 0

foreach case 0 max
  let load = loads[index]
  alterparam rload = $&load
  reset
  op

  let output = v(vout)
  let lighth = v(xldo.light_h)
  let rail = v(vrect)
  if abs(output - 1) > 0.05
    echo "error: case $case is out of regulation, vout = $&output"
    let fail = 1
  end
  if lighth > 0.3 * rail
    echo "error: case $case is not in the heavy range, light_h = $&lighth"
    let fail = 1
  end

  noise v(vout) vdd dec 50 1k 10meg 0
  let total = -1e30
  let total = onoise_total
  if total <= 0
    echo "error: case $case gave no positive integrated noise"
    quit 1
  end
  let vn = total * 1e6
  echo "vn_rms_uv_$case = $&vn"
  if vn > worst
    let worst = vn
  end
  destroy all
  let index = index + 1
end

if fail > 0
  quit 1
end
echo "vn_rms_uv = $&worst"
quit 0
.endc
.end
