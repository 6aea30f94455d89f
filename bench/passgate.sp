passgate: regulator loop broken at the pass gate, double injection
.include ../build/passgate/ldo_core.sp
.include ../spice/ldo.sp
.include lib/lightdrv.sp
.include lib/core_nodeset.sp

.option trtol=1 chgtol=1e-15
.param lightrange=1 rload=1t vac=1 iac=0

vdd src 0 {vdd}
rsrc src vrect 50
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

* the latches have two states at the operating point, so newton is pointed at the enabled one
.nodeset v(vout)=1 v(en)={vdd} v(pgood)=1 v(bok)={vdd} v(light)={lightrange ? 1 : 0}
+ v(xldo.light_h)={lightrange ? vdd : 0} v(xldo.xa)={lightrange ? 0 : vdd}
+ v(xldo.xb)={lightrange ? vdd : 0} v(xldo.ok)={vdd} v(xldo.okb)=0 v(xldo.held)={vdd} v(xldo.pgr)=0

.control
set num_threads=1
optran 1 1 1 1u 200u 0
set wr_vecnames
set wr_singlescale
compose ranges values 1 1 1 0 0 0
compose loads values 1e12 500e3 50e3 1e12 50e3 5e3
let index = 0
let fail = 0

foreach case light_0 light_10 light_max heavy_0 heavy_10 heavy_max
  let range = ranges[index]
  let load = loads[index]
  alterparam lightrange = $&range
  alterparam rload = $&load
  alterparam vac = 1
  alterparam iac = 0
  reset
  op
  let output = v(vout)
  let lighth = v(xldo.light_h)
  let rail = v(vrect)
  echo "vout_{$case}_v = $&output"
  if abs(output - 1) > 0.05
    echo "error: case $case is out of regulation, vout = $&output"
    let fail = 1
  end
  if range > 0.5
    if lighth < 0.7 * rail
      echo "error: case $case is not in the light range"
      let fail = 1
    end
  else
    if lighth > 0.3 * rail
      echo "error: case $case is not in the heavy range"
      let fail = 1
    end
  end

  * voltage injection, then current injection at the same point
  ac dec 100 10m 1G
  set voltage = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 100 10m 1G
  let tv = -{$voltage}.v(xldo.xcore.gate) / {$voltage}.v(xldo.xcore.gatep)
  let returned = i(v.xldo.xcore.vprobe)
  let ti = returned / (1 - returned)
  let t = (tv * ti - 1) / (tv + ti + 2)

  * an aborted ac leaves nan or a short plot behind, and nan fails every comparison
  let size = length(t)
  let finite = mean(mag(t))
  if size < 1101
    echo "error: case $case sweep has $&size points"
    let fail = 1
  end
  if finite >= 0
  else
    echo "error: case $case loop gain is not finite"
    let fail = 1
  end
  wrdata passgate_{$case}.txt t
  destroy all
  let index = index + 1
end

if fail > 0
  quit 1
end
quit 0
.endc
.end
