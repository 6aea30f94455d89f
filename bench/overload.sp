overload: power-good window through a short of the output and a three-times overload, both released
.include ../spice/ldo.sp
.include lib/lightdrv.sp

.option trtol=1 chgtol=1e-15
.param lightrange=1 rbase=500k rover=17.24k tshort=1 tover=1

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
xwire pgood 0 cap_cmim w=3.6u l=3.6u
rbase vout 0 {rbase}

* bench switches outside the regulator, each closed for 10 us: a 1 ohm short, and a resistor that
* takes the load to three times the range's maximum
.model bench sw vt=0.5 vh=0.1 ron=1 roff=1e12
vshort cshort 0 pwl(0 0 {tshort} 0 {tshort + 10n} 1 {tshort + 10u} 1 {tshort + 10.01u} 0)
sshort vout 0 cshort 0 bench
vover cover 0 pwl(0 0 {tover} 0 {tover + 1n} 1 {tover + 10u} 1 {tover + 10.001u} 0)
sover vout over cover 0 bench
rover over 0 {rover}

.control
set num_threads=1
set wr_singlescale

* case: range, base load (a tenth of the range), overload resistor, short start, overload start
compose c_light values 1 0 1 0
compose c_rbase values 500k 50k 500k 50k
compose c_rover values 17.24k 1.724k 17.24k 1.724k
compose c_tshort values 40u 40u 1 1
compose c_tover values 1 1 40u 40u
let index = 0
foreach case short_light short_heavy over_light over_heavy
  let lightrange = c_light[index]
  let rbase = c_rbase[index]
  let rover = c_rover[index]
  let tshort = c_tshort[index]
  let tover = c_tover[index]
  alterparam lightrange = $&lightrange
  alterparam rbase = $&rbase
  alterparam rover = $&rover
  alterparam tshort = $&tshort
  alterparam tover = $&tover
  reset
  save vout pgood
  tran 5n 90u 0 25n

  let tend = time[length(time) - 1]
  if tend < 90u - 1n
    echo "error: transient stopped at $&tend s in case $case"
    quit 1
  end
  linearize vout pgood
  wrdata overload_{$case}.txt vout pgood
  destroy all
  let index = index + 1
end
quit 0
.endc
.end
