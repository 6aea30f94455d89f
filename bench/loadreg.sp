loadreg: regulator output over a resistive load swept across each range
.include ../spice/ldo.sp
.include lib/lightdrv.sp
.include lib/core_nodeset.sp

.option trtol=1 chgtol=1e-15
.param rload=1t lightrange=1

* rail, bias, power-good and reference
vdd src 0 {vdd}
rsrc src vrect 50
xstore vrect 0 cap_cmim w=816u l=816u
xbias vrect 0 ib_ea ib_pg bok ibias
xgood vrect 0 vref ib_pg bok en pgood
vref vrefsrc 0 0.4
rref vrefsrc vref 10k

* range from a baseband inverter on vout
vsel selsrc 0 {lightrange ? 0 : vlogic}
rsel selsrc sel 10k
xdrive sel light vout 0 lightdrv

xldo vrect 0 vout fb fb vref ib_ea en light pgood ldo
xload vout 0 cap_cmim w=258u l=258u

* resistive load, since a current sink leaves newton without a floor on vout
rload vout 0 {rload}

* copy of the core's tail sense resistor xrt, to read the tail current at this corner
isense 0 sense 1u
xsense sense 0 0 rppd w=0.5u l=40u

* the latches have two states at the operating point, so newton is pointed at the one of the range
.nodeset v(vout)=1 v(en)={vdd} v(pgood)=1 v(bok)={vdd} v(light)={lightrange} v(xldo.light_h)={lightrange ? vdd : 0}
+ v(xldo.xa)={lightrange ? 0 : vdd} v(xldo.xb)={lightrange ? vdd : 0} v(xldo.ok)={vdd} v(xldo.okb)=0 v(xldo.held)={vdd} v(xldo.pgr)=0

.control
set num_threads=1
* where newton fails the transient operating point takes over; its default 10 us can leave the loop
* unsettled at the slow corner, so it runs for 200 us
optran 1 1 1 1u 200u 0
compose flags values 1 0
compose scales values 20u 200u
let index = 0
let fail = 0

foreach range light heavy
  let flag = flags[index]
  let scale = scales[index]
  alterparam lightrange = $&flag
  let first = 0
  let last = 0

  * eight equal steps from the divider alone to the top of the range, sized at 1.0 V
  foreach step 0 1 2 3 4 5 6 7 8
    let load = 1e12
    if $step > 0
      let load = 1 / (scale * $step / 8)
    end
    alterparam rload = $&load
    reset
    op

    let output = v(vout)
    let rail = v(vrect)
    let lighth = v(xldo.light_h)
    let tail = (v(xldo.xcore.taile) - v(xldo.xcore.tail)) / (v(sense) / 1u) * 1e6
    let current = output / load * 1e6
    echo "load_{$range}_ua_$step = $&current"
    echo "vout_{$range}_v_$step = $&output"
    if abs(output - 1) > 0.05
      echo "error: $range step $step is out of regulation, vout = $&output"
      let fail = 1
    end

    * a step stuck in the other range would still regulate
    if flag > 0
      if lighth < 0.7 * rail | tail > 0.8
        echo "error: $range step $step is not in the light range, light_h = $&lighth, tail $&tail uA"
        let fail = 1
      end
    else
      if lighth > 0.3 * rail | tail < 1.2
        echo "error: $range step $step is not in the heavy range, light_h = $&lighth, tail $&tail uA"
        let fail = 1
      end
    end
    if $step = 0
      let first = output
    end
    let last = output
    destroy all
  end

  let drop = (first - last) * 1e3
  echo "regulation_{$range}_mv = $&drop"
  let index = index + 1
end

if fail > 0
  quit 1
end
quit 0
.endc
.end
