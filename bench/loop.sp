* the series resistance of the kit capacitors makes the rail stiff, and with the default trtol and
* chgtol a transient operating point collapses its time step
.option trtol=1 chgtol=1e-15

.param lightrange=1 rload=1t poweron=0

* rail, stepped at 0.1 us for a power-up run, and bias, power-good and reference
vdd src 0 pwl(0 {poweron ? 0 : vdd} 0.1u {poweron ? 0 : vdd} 0.11u {vdd})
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

xldo vrect 0 vout fb fbin vref ib_ea en light pgood ldo
xload vout 0 cap_cmim w=258u l=258u

* resistive load, since a current sink leaves newton without a floor on vout
rload vout 0 {rload}

* copy of the core's tail sense resistor xrt, to read the tail current at this corner
isense 0 sense 1u
xsense sense 0 0 rppd w=0.5u l=40u
