* rhorail regulator loop gain, four load and range cases
.include ../spice/ldo.sp
.include lib/lightdrv.sp

.subckt loopcase INJ params: sel=0 iload=0
vdd src 0 {vdd}
rsrc src vrect 50
xstore vrect 0 cap_cmim w=816u l=816u
xib vrect 0 ib_ea ib_pg bok ibias
xpg vrect 0 vref ib_pg bok pgood pgood
vref vrefsrc 0 0.4
rref vrefsrc vref 10k
vsel selsrc 0 {sel}
rsel selsrc sel 10k
xdrv sel light vout 0 lightdrv
xldo vrect 0 vout fb fbin vref ib_ea pgood light ldo
xload vout 0 cap_cmim w=258u l=258u
iload vout 0 {iload}

* break, dc closed and ac open
lbreak fb fbin 1g
cinj inj fbin 1

* input pair gate copy on the divider side
xgate bias fb bias bias sg13_lv_pmos w=8u l=2u ng=2
vbias bias 0 0.75
.ends

vinj inj 0 dc 0 ac 1
xlight_0 inj loopcase sel=0 iload=0
xlight_max inj loopcase sel=0 iload=20u
xheavy_0 inj loopcase sel={vlogic} iload=0
xheavy_max inj loopcase sel={vlogic} iload=200u

* the break leaves newton without a dc path to the loop's state, so every case starts near regulation
.nodeset v(xlight_0.vout)=1 v(xlight_0.fb)=0.4 v(xlight_0.fbin)=0.4 v(xlight_0.pgood)={vdd} v(xlight_0.bok)={vdd} v(xlight_0.light)=1
+ v(xlight_0.xldo.lightb)=0 v(xlight_0.xldo.xa)=0 v(xlight_0.xldo.xb)={vdd} v(xlight_0.xldo.ok)={vdd} v(xlight_0.xldo.okb)=0
+ v(xlight_0.xldo.nl)=0 v(xlight_0.xldo.nh)={vdd} v(xlight_0.xldo.light_h)={vdd} v(xlight_0.xldo.bleed)=0
+ v(xlight_0.xldo.xcore.heavy_h)=0 v(xlight_0.xldo.xcore.enb)=0 v(xlight_0.xldo.xcore.gate)={vdd-0.5} v(xlight_0.xldo.xcore.vbns)=0.45
+ v(xlight_0.xldo.xcore.tail)=0.75 v(xlight_0.xldo.xcore.fl)=0.45 v(xlight_0.xldo.xcore.fr)=0.45
.nodeset v(xlight_max.vout)=1 v(xlight_max.fb)=0.4 v(xlight_max.fbin)=0.4 v(xlight_max.pgood)={vdd} v(xlight_max.bok)={vdd} v(xlight_max.light)=1
+ v(xlight_max.xldo.lightb)=0 v(xlight_max.xldo.xa)=0 v(xlight_max.xldo.xb)={vdd} v(xlight_max.xldo.ok)={vdd} v(xlight_max.xldo.okb)=0
+ v(xlight_max.xldo.nl)=0 v(xlight_max.xldo.nh)={vdd} v(xlight_max.xldo.light_h)={vdd} v(xlight_max.xldo.bleed)=0
+ v(xlight_max.xldo.xcore.heavy_h)=0 v(xlight_max.xldo.xcore.enb)=0 v(xlight_max.xldo.xcore.gate)={vdd-0.5} v(xlight_max.xldo.xcore.vbns)=0.45
+ v(xlight_max.xldo.xcore.tail)=0.75 v(xlight_max.xldo.xcore.fl)=0.45 v(xlight_max.xldo.xcore.fr)=0.45
.nodeset v(xheavy_0.vout)=1 v(xheavy_0.fb)=0.4 v(xheavy_0.fbin)=0.4 v(xheavy_0.pgood)={vdd} v(xheavy_0.bok)={vdd} v(xheavy_0.light)=0
+ v(xheavy_0.xldo.lightb)=1 v(xheavy_0.xldo.xa)={vdd} v(xheavy_0.xldo.xb)=0 v(xheavy_0.xldo.ok)={vdd} v(xheavy_0.xldo.okb)=0
+ v(xheavy_0.xldo.nl)={vdd} v(xheavy_0.xldo.nh)=0 v(xheavy_0.xldo.light_h)=0 v(xheavy_0.xldo.bleed)={vdd}
+ v(xheavy_0.xldo.xcore.heavy_h)={vdd} v(xheavy_0.xldo.xcore.enb)=0 v(xheavy_0.xldo.xcore.gate)={vdd-0.5} v(xheavy_0.xldo.xcore.vbns)=0.45
+ v(xheavy_0.xldo.xcore.tail)=0.75 v(xheavy_0.xldo.xcore.fl)=0.45 v(xheavy_0.xldo.xcore.fr)=0.45
.nodeset v(xheavy_max.vout)=1 v(xheavy_max.fb)=0.4 v(xheavy_max.fbin)=0.4 v(xheavy_max.pgood)={vdd} v(xheavy_max.bok)={vdd} v(xheavy_max.light)=0
+ v(xheavy_max.xldo.lightb)=1 v(xheavy_max.xldo.xa)={vdd} v(xheavy_max.xldo.xb)=0 v(xheavy_max.xldo.ok)={vdd} v(xheavy_max.xldo.okb)=0
+ v(xheavy_max.xldo.nl)={vdd} v(xheavy_max.xldo.nh)=0 v(xheavy_max.xldo.light_h)=0 v(xheavy_max.xldo.bleed)={vdd}
+ v(xheavy_max.xldo.xcore.heavy_h)={vdd} v(xheavy_max.xldo.xcore.enb)=0 v(xheavy_max.xldo.xcore.gate)={vdd-0.5} v(xheavy_max.xldo.xcore.vbns)=0.45
+ v(xheavy_max.xldo.xcore.tail)=0.75 v(xheavy_max.xldo.xcore.fl)=0.45 v(xheavy_max.xldo.xcore.fr)=0.45



.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op

* range check, a case stuck in heavy would pass every light row
let fail = 0
foreach case light_0 light_max heavy_0 heavy_max
  let vout = v(x{$case}.vout)
  let lighth = v(x{$case}.xldo.light_h)
  let tail = (v(x{$case}.xldo.xcore.taile) - v(x{$case}.xldo.xcore.tail)) / 20.4k * 1e6
  echo "lighth_{$case}_v = $&lighth"
  echo "tail_{$case}_ua = $&tail"
  if abs(vout - 1) > 0.1
    echo "error: $case operating point is out of regulation, vout = $&vout"
    let fail = 1
  end
end
foreach case light_0 light_max
  let rail = v(x{$case}.vrect)
  let lighth = v(x{$case}.xldo.light_h)
  let tail = (v(x{$case}.xldo.xcore.taile) - v(x{$case}.xldo.xcore.tail)) / 20.4k * 1e6
  if lighth < 0.7 * rail
    echo "error: lighth_{$case}_v is not high in the light range"
    let fail = 1
  end
  if tail > 0.8
    echo "error: tail_{$case}_ua is not the light tail"
    let fail = 1
  end
end
foreach case heavy_0 heavy_max
  let rail = v(x{$case}.vrect)
  let lighth = v(x{$case}.xldo.light_h)
  let tail = (v(x{$case}.xldo.xcore.taile) - v(x{$case}.xldo.xcore.tail)) / 20.4k * 1e6
  if lighth > 0.3 * rail
    echo "error: lighth_{$case}_v is not low in the heavy range"
    let fail = 1
  end
  if tail < 1.2
    echo "error: tail_{$case}_ua is not the heavy tail"
    let fail = 1
  end
end
if fail > 0
  quit 1
end

ac dec 100 10 1G
foreach case light_0 light_max heavy_0 heavy_max
  let t = -v(x{$case}.fb) / v(x{$case}.fbin)
  wrdata loop_{$case}.txt t
end
quit 0
.endc
.end
