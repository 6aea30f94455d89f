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

* break, dc closed and ac open: 1 GH against a divider of at most 0.29 Mohm at fb, and 1 F against the
* input pair's gate at fbin, at 10 mHz and above. the test source is referred to ground, so fb is loaded
* by the gate copy only and the real gate draws from the source. closed = 1 shorts the break for the
* closed-loop operating point below (a resistor, since 1 nH rang with the gate at 17 GHz and stalled
* the transient operating point).
.param closed=0
lbreak fb fbin 1g
rclose fb fbin {closed ? 1 : 1e15}
vinj inj 0 dc 0 ac 1
cinj inj fbin {closed ? 1p : 1}

* input pair gate copy on the divider side
xgate bias fb bias bias sg13_lv_pmos w=8u l=2u ng=2
vbias bias 0 0.75

* newton can miss the regulated state of the open loop, and the transient operating point cannot
* settle it through the break. so each case first finds the state with the break shorted (closed = 1,
* started from the hand values below), then starts the open loop from it (found = 1).
.param found=0 f_vout=0 f_fb=0 f_fbin=0 f_bok=0 f_ib_ea=0 f_light=0 f_xldo_lightb=0 f_xldo_la=0
+ f_xldo_lb=0 f_xldo_xa=0 f_xldo_xb=0 f_xldo_ok=0 f_xldo_okb=0 f_xldo_okc=0 f_xldo_ca=0 f_xldo_cb=0
+ f_xldo_ct=0 f_xldo_nl=0 f_xldo_nl1=0 f_xldo_nl2=0 f_xldo_nh=0 f_xldo_nh1=0 f_xldo_nh2=0
+ f_xldo_light_h=0 f_xldo_bleed=0 f_xldo_bld=0 f_xldo_d1=0 f_xldo_d2=0 f_xldo_d4=0
+ f_xldo_xcore_enb=0 f_xldo_xcore_heavy_h=0 f_xldo_xcore_gate=0 f_xldo_xcore_dl=0 f_xldo_xcore_pcl=0
+ f_xldo_xcore_pcr=0 f_xldo_xcore_psl=0 f_xldo_xcore_psr=0 f_xldo_xcore_fl=0 f_xldo_xcore_fr=0
+ f_xldo_xcore_cx=0 f_xldo_xcore_cy=0 f_xldo_xcore_ssl=0 f_xldo_xcore_ssr=0 f_xldo_xcore_shl=0
+ f_xldo_xcore_shr=0 f_xldo_xcore_whl=0 f_xldo_xcore_whr=0 f_xldo_xcore_tail=0 f_xldo_xcore_taile=0
+ f_xldo_xcore_tailm=0 f_xldo_xcore_tailh=0 f_xldo_xcore_vbns=0 f_xldo_xcore_vbnc=0
+ f_xldo_xcore_vbp=0 f_xldo_xcore_srs=0 f_xldo_xcore_sbs=0 f_xldo_xcore_sbc=0 f_xldo_xcore_vfx=0
+ f_xldo_xcore_sxs=0 f_xldo_xcore_wxs=0
.nodeset v(vout)={found ? f_vout : 1} v(fb)={found ? f_fb : 0.4} v(fbin)={found ? f_fbin : 0.4}
+ v(bok)={found ? f_bok : vdd} v(ib_ea)={found ? f_ib_ea : vdd-0.73}
+ v(light)={found ? f_light : (lightrange ? 1 : 0)}
+ v(xldo.lightb)={found ? f_xldo_lightb : (lightrange ? 0 : 1)}
+ v(xldo.la)={found ? f_xldo_la : (lightrange ? 0 : 0.63)}
+ v(xldo.lb)={found ? f_xldo_lb : (lightrange ? 0.63 : 0)}
+ v(xldo.xa)={found ? f_xldo_xa : (lightrange ? 0 : vdd)}
+ v(xldo.xb)={found ? f_xldo_xb : (lightrange ? vdd : 0)} v(xldo.ok)={found ? f_xldo_ok : vdd}
+ v(xldo.okb)={found ? f_xldo_okb : 0} v(xldo.okc)={found ? f_xldo_okc : 0}
+ v(xldo.ca)={found ? f_xldo_ca : 0.18} v(xldo.cb)={found ? f_xldo_cb : 0.7}
+ v(xldo.ct)={found ? f_xldo_ct : 0.72} v(xldo.nl)={found ? f_xldo_nl : (lightrange ? 0 : vdd)}
+ v(xldo.nl1)={found ? f_xldo_nl1 : 0} v(xldo.nl2)={found ? f_xldo_nl2 : 0}
+ v(xldo.nh)={found ? f_xldo_nh : (lightrange ? vdd : 0)} v(xldo.nh1)={found ? f_xldo_nh1 : 0}
+ v(xldo.nh2)={found ? f_xldo_nh2 : 0}
+ v(xldo.light_h)={found ? f_xldo_light_h : (lightrange ? vdd : 0)}
+ v(xldo.bleed)={found ? f_xldo_bleed : (lightrange ? 0 : vdd)}
+ v(xldo.bld)={found ? f_xldo_bld : (lightrange ? 1 : 0.01)} v(xldo.d1)={found ? f_xldo_d1 : 0.8}
+ v(xldo.d2)={found ? f_xldo_d2 : 0.6} v(xldo.d4)={found ? f_xldo_d4 : 0.2}
+ v(xldo.xcore.enb)={found ? f_xldo_xcore_enb : 0}
+ v(xldo.xcore.heavy_h)={found ? f_xldo_xcore_heavy_h : (lightrange ? 0 : vdd)}
+ v(xldo.xcore.gate)={found ? f_xldo_xcore_gate : vdd-vsg}
+ v(xldo.xcore.dl)={found ? f_xldo_xcore_dl : (lightrange ? vdd-0.63 : vdd-0.92)}
+ v(xldo.xcore.pcl)={found ? f_xldo_xcore_pcl : (lightrange ? vdd-0.32 : vdd-0.24)}
+ v(xldo.xcore.pcr)={found ? f_xldo_xcore_pcr : (lightrange ? vdd-0.32 : vdd-0.24)}
+ v(xldo.xcore.psl)={found ? f_xldo_xcore_psl : (lightrange ? vdd-0.015 : vdd-0.13)}
+ v(xldo.xcore.psr)={found ? f_xldo_xcore_psr : (lightrange ? vdd-0.015 : vdd-0.13)}
+ v(xldo.xcore.fl)={found ? f_xldo_xcore_fl : (lightrange ? 0.475 : 0.372)}
+ v(xldo.xcore.fr)={found ? f_xldo_xcore_fr : (lightrange ? 0.475 : 0.372)}
+ v(xldo.xcore.cx)={found ? f_xldo_xcore_cx : (lightrange ? 0.475 : 0.469)}
+ v(xldo.xcore.cy)={found ? f_xldo_xcore_cy : (lightrange ? 0.475 : 0.469)}
+ v(xldo.xcore.ssl)={found ? f_xldo_xcore_ssl : 0.15}
+ v(xldo.xcore.ssr)={found ? f_xldo_xcore_ssr : 0.15}
+ v(xldo.xcore.shl)={found ? f_xldo_xcore_shl : (lightrange ? 0.47 : 0.175)}
+ v(xldo.xcore.shr)={found ? f_xldo_xcore_shr : (lightrange ? 0.47 : 0.175)}
+ v(xldo.xcore.whl)={found ? f_xldo_xcore_whl : (lightrange ? 0.47 : 0.005)}
+ v(xldo.xcore.whr)={found ? f_xldo_xcore_whr : (lightrange ? 0.47 : 0.005)}
+ v(xldo.xcore.tail)={found ? f_xldo_xcore_tail : (lightrange ? 0.71 : 0.79)}
+ v(xldo.xcore.taile)={found ? f_xldo_xcore_taile : (lightrange ? 0.72 : 0.83)}
+ v(xldo.xcore.tailm)={found ? f_xldo_xcore_tailm : (lightrange ? 0.93 : 1.02)}
+ v(xldo.xcore.tailh)={found ? f_xldo_xcore_tailh : (lightrange ? vdd : 1.07)}
+ v(xldo.xcore.vbns)={found ? f_xldo_xcore_vbns : 0.452}
+ v(xldo.xcore.vbnc)={found ? f_xldo_xcore_vbnc : 1.214}
+ v(xldo.xcore.vbp)={found ? f_xldo_xcore_vbp : vdd-1.12}
+ v(xldo.xcore.srs)={found ? f_xldo_xcore_srs : 0.15}
+ v(xldo.xcore.sbs)={found ? f_xldo_xcore_sbs : 0.15}
+ v(xldo.xcore.sbc)={found ? f_xldo_xcore_sbc : 0.476}
+ v(xldo.xcore.vfx)={found ? f_xldo_xcore_vfx : (lightrange ? 0.75 : 0.47)}
+ v(xldo.xcore.sxs)={found ? f_xldo_xcore_sxs : (lightrange ? 0.47 : 0.15)}
+ v(xldo.xcore.wxs)={found ? f_xldo_xcore_wxs : (lightrange ? 0.47 : 0)}

.control
set num_threads=1
* where newton fails on the closed loop (slow corner) the transient operating point takes over; its
* default 10 us left the light range unsettled (vout 0.967 V, gate 1.07 V against 1.000 V and 0.83 V
* after 200 us)
optran 1 1 1 1u 200u 0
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
  alterparam closed = 1
  alterparam found = 0
  reset
  op
  let f = v(vout)
  alterparam f_vout = $&f
  let f = v(fb)
  alterparam f_fb = $&f
  let f = v(fbin)
  alterparam f_fbin = $&f
  let f = v(bok)
  alterparam f_bok = $&f
  let f = v(ib_ea)
  alterparam f_ib_ea = $&f
  let f = v(light)
  alterparam f_light = $&f
  let f = v(xldo.lightb)
  alterparam f_xldo_lightb = $&f
  let f = v(xldo.la)
  alterparam f_xldo_la = $&f
  let f = v(xldo.lb)
  alterparam f_xldo_lb = $&f
  let f = v(xldo.xa)
  alterparam f_xldo_xa = $&f
  let f = v(xldo.xb)
  alterparam f_xldo_xb = $&f
  let f = v(xldo.ok)
  alterparam f_xldo_ok = $&f
  let f = v(xldo.okb)
  alterparam f_xldo_okb = $&f
  let f = v(xldo.okc)
  alterparam f_xldo_okc = $&f
  let f = v(xldo.ca)
  alterparam f_xldo_ca = $&f
  let f = v(xldo.cb)
  alterparam f_xldo_cb = $&f
  let f = v(xldo.ct)
  alterparam f_xldo_ct = $&f
  let f = v(xldo.nl)
  alterparam f_xldo_nl = $&f
  let f = v(xldo.nl1)
  alterparam f_xldo_nl1 = $&f
  let f = v(xldo.nl2)
  alterparam f_xldo_nl2 = $&f
  let f = v(xldo.nh)
  alterparam f_xldo_nh = $&f
  let f = v(xldo.nh1)
  alterparam f_xldo_nh1 = $&f
  let f = v(xldo.nh2)
  alterparam f_xldo_nh2 = $&f
  let f = v(xldo.light_h)
  alterparam f_xldo_light_h = $&f
  let f = v(xldo.bleed)
  alterparam f_xldo_bleed = $&f
  let f = v(xldo.bld)
  alterparam f_xldo_bld = $&f
  let f = v(xldo.d1)
  alterparam f_xldo_d1 = $&f
  let f = v(xldo.d2)
  alterparam f_xldo_d2 = $&f
  let f = v(xldo.d4)
  alterparam f_xldo_d4 = $&f
  let f = v(xldo.xcore.enb)
  alterparam f_xldo_xcore_enb = $&f
  let f = v(xldo.xcore.heavy_h)
  alterparam f_xldo_xcore_heavy_h = $&f
  let f = v(xldo.xcore.gate)
  alterparam f_xldo_xcore_gate = $&f
  let f = v(xldo.xcore.dl)
  alterparam f_xldo_xcore_dl = $&f
  let f = v(xldo.xcore.pcl)
  alterparam f_xldo_xcore_pcl = $&f
  let f = v(xldo.xcore.pcr)
  alterparam f_xldo_xcore_pcr = $&f
  let f = v(xldo.xcore.psl)
  alterparam f_xldo_xcore_psl = $&f
  let f = v(xldo.xcore.psr)
  alterparam f_xldo_xcore_psr = $&f
  let f = v(xldo.xcore.fl)
  alterparam f_xldo_xcore_fl = $&f
  let f = v(xldo.xcore.fr)
  alterparam f_xldo_xcore_fr = $&f
  let f = v(xldo.xcore.cx)
  alterparam f_xldo_xcore_cx = $&f
  let f = v(xldo.xcore.cy)
  alterparam f_xldo_xcore_cy = $&f
  let f = v(xldo.xcore.ssl)
  alterparam f_xldo_xcore_ssl = $&f
  let f = v(xldo.xcore.ssr)
  alterparam f_xldo_xcore_ssr = $&f
  let f = v(xldo.xcore.shl)
  alterparam f_xldo_xcore_shl = $&f
  let f = v(xldo.xcore.shr)
  alterparam f_xldo_xcore_shr = $&f
  let f = v(xldo.xcore.whl)
  alterparam f_xldo_xcore_whl = $&f
  let f = v(xldo.xcore.whr)
  alterparam f_xldo_xcore_whr = $&f
  let f = v(xldo.xcore.tail)
  alterparam f_xldo_xcore_tail = $&f
  let f = v(xldo.xcore.taile)
  alterparam f_xldo_xcore_taile = $&f
  let f = v(xldo.xcore.tailm)
  alterparam f_xldo_xcore_tailm = $&f
  let f = v(xldo.xcore.tailh)
  alterparam f_xldo_xcore_tailh = $&f
  let f = v(xldo.xcore.vbns)
  alterparam f_xldo_xcore_vbns = $&f
  let f = v(xldo.xcore.vbnc)
  alterparam f_xldo_xcore_vbnc = $&f
  let f = v(xldo.xcore.vbp)
  alterparam f_xldo_xcore_vbp = $&f
  let f = v(xldo.xcore.srs)
  alterparam f_xldo_xcore_srs = $&f
  let f = v(xldo.xcore.sbs)
  alterparam f_xldo_xcore_sbs = $&f
  let f = v(xldo.xcore.sbc)
  alterparam f_xldo_xcore_sbc = $&f
  let f = v(xldo.xcore.vfx)
  alterparam f_xldo_xcore_vfx = $&f
  let f = v(xldo.xcore.sxs)
  alterparam f_xldo_xcore_sxs = $&f
  let f = v(xldo.xcore.wxs)
  alterparam f_xldo_xcore_wxs = $&f
  alterparam closed = 0
  alterparam found = 1
  reset
  * the ac analysis repeats this operating point from the same nodesets; it is run here so that the
  * state the sweep is taken at can be checked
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
