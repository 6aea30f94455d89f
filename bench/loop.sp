loop: regulator loop gain in four load and range cases
.include ../spice/ldo.sp
.include lib/lightdrv.sp

* the series resistance of the kit capacitors makes the rail stiff, and with the default trtol and
* chgtol a transient operating point collapses its time step
.option trtol=1 chgtol=1e-15

.param lightrange=1 rload=1t vsg=0.47

vdd src 0 {vdd}
rsrc src vrect 50
xstore vrect 0 cap_cmim w=816u l=816u
xbias vrect 0 ib_ea ib_pg bok ibias
xgood vrect 0 vref ib_pg bok pgood pgood
vref vrefsrc 0 0.4
rref vrefsrc vref 10k
vsel selsrc 0 {lightrange ? 0 : vlogic}
rsel selsrc sel 10k
xdrive sel light vout 0 lightdrv
xldo vrect 0 vout fb fbin vref ib_ea pgood light ldo
xload vout 0 cap_cmim w=258u l=258u

* resistive load, since a current sink leaves newton without a floor on vout
rload vout 0 {rload}

* break, dc closed and ac open. the injection source is referred to fb, so the 1 F keeps fbin on fb
* while a failed newton falls back to a transient operating point.
lbreak fb fbin 1g
vinj inj fb dc 0 ac 1
cinj inj fbin 1

* input pair gate copy on the divider side
xgate bias fb bias bias sg13_lv_pmos w=8u l=2u ng=2
vbias bias 0 0.75

* newton has no dc path through the break to find the regulated state, so each case starts near it
.nodeset v(vout)=1 v(fb)=0.4 v(fbin)=0.4 v(pgood)={vdd} v(bok)={vdd}
+ v(ib_ea)={vdd-0.73} v(light)={lightrange ? 1 : 0} v(xldo.lightb)={lightrange ? 0 : 1} v(xldo.la)={lightrange ? 0 : 0.63} v(xldo.lb)={lightrange ? 0.63 : 0}
+ v(xldo.xa)={lightrange ? 0 : vdd} v(xldo.xb)={lightrange ? vdd : 0} v(xldo.ok)={vdd} v(xldo.okb)=0 v(xldo.okc)=0
+ v(xldo.ca)=0.18 v(xldo.cb)=0.7 v(xldo.ct)=0.72 v(xldo.nl)={lightrange ? 0 : vdd} v(xldo.nl1)=0
+ v(xldo.nl2)=0 v(xldo.nh)={lightrange ? vdd : 0} v(xldo.nh1)=0 v(xldo.nh2)=0 v(xldo.light_h)={lightrange ? vdd : 0}
+ v(xldo.bleed)={lightrange ? 0 : vdd} v(xldo.bld)={lightrange ? 1 : 0.01} v(xldo.d1)=0.8 v(xldo.d2)=0.6 v(xldo.d4)=0.2
+ v(xldo.xcore.enb)=0 v(xldo.xcore.heavy_h)={lightrange ? 0 : vdd} v(xldo.xcore.gate)={vdd-vsg} v(xldo.xcore.dl)={lightrange ? vdd-0.63 : vdd-0.92} v(xldo.xcore.pcl)={lightrange ? vdd-0.32 : vdd-0.24}
+ v(xldo.xcore.pcr)={lightrange ? vdd-0.32 : vdd-0.24} v(xldo.xcore.psl)={lightrange ? vdd-0.015 : vdd-0.13} v(xldo.xcore.psr)={lightrange ? vdd-0.015 : vdd-0.13} v(xldo.xcore.fl)={lightrange ? 0.475 : 0.372} v(xldo.xcore.fr)={lightrange ? 0.475 : 0.372}
+ v(xldo.xcore.cx)={lightrange ? 0.475 : 0.469} v(xldo.xcore.cy)={lightrange ? 0.475 : 0.469} v(xldo.xcore.ssl)=0.15 v(xldo.xcore.ssr)=0.15 v(xldo.xcore.shl)={lightrange ? 0.47 : 0.175} v(xldo.xcore.shr)={lightrange ? 0.47 : 0.175}
+ v(xldo.xcore.whl)={lightrange ? 0.47 : 0.005} v(xldo.xcore.whr)={lightrange ? 0.47 : 0.005} v(xldo.xcore.tail)={lightrange ? 0.71 : 0.79} v(xldo.xcore.taile)={lightrange ? 0.72 : 0.83} v(xldo.xcore.tailm)={lightrange ? 0.93 : 1.02}
+ v(xldo.xcore.tailh)={lightrange ? vdd : 1.07} v(xldo.xcore.vbns)=0.452 v(xldo.xcore.vbnc)=1.214 v(xldo.xcore.vbp)={vdd-1.12} v(xldo.xcore.srs)=0.15
+ v(xldo.xcore.sbs)=0.15 v(xldo.xcore.sbc)=0.476 v(xldo.xcore.vfx)={lightrange ? 0.75 : 0.47} v(xldo.xcore.sxs)={lightrange ? 0.47 : 0.15} v(xldo.xcore.wxs)={lightrange ? 0.47 : 0}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
compose ranges values 1 1 0 0
compose loads values 1e12 50e3 1e12 5e3
compose gates values 0.47 0.64 0.6 0.82
let index = 0
let fail = 0

foreach case light_0 light_max heavy_0 heavy_max
  let range = ranges[index]
  let load = loads[index]
  let gate = gates[index]
  alterparam lightrange = $&range
  alterparam rload = $&load
  alterparam vsg = $&gate
  reset
  op

  * range check, a case stuck in heavy would pass every light row
  let output = -1
  let lighth = -1
  let tail = -1
  let rail = -1
  let output = v(vout)
  let lighth = v(xldo.light_h)
  let tail = (v(xldo.xcore.taile) - v(xldo.xcore.tail)) / 20.4k * 1e6
  let rail = v(vrect)
  echo "lighth_{$case}_v = $&lighth"
  echo "tail_{$case}_ua = $&tail"
  if abs(output - 1) > 0.1
    echo "error: $case operating point is out of regulation, vout = $&output"
    let fail = 1
  end
  if range > 0.5
    if lighth < 0.7 * rail
      echo "error: lighth_{$case}_v is not high in the light range"
      let fail = 1
    end
    if tail > 0.8
      echo "error: tail_{$case}_ua is not the light tail"
      let fail = 1
    end
  else
    if lighth > 0.3 * rail
      echo "error: lighth_{$case}_v is not low in the heavy range"
      let fail = 1
    end
    if tail < 1.2
      echo "error: tail_{$case}_ua is not the heavy tail"
      let fail = 1
    end
  end

  * the light range's dominant pole sits near 1 Hz, so the sweep starts well below it
  ac dec 100 10m 1G
  let t = -v(fb) / v(fbin)
  wrdata loop_{$case}.txt t
  destroy all
  let index = index + 1
end

if fail > 0
  quit 1
end
quit 0
.endc
.end
