* the series resistance of the kit capacitors makes the rail stiff, and with the default trtol and
* chgtol a transient operating point collapses its time step
.option trtol=1 chgtol=1e-15

.param lightrange=0 rload=1t

* rail with the ripple of the rejection sweep, bias, power-good and reference
vdd src 0 dc {vdd} ac 1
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
rload vout 0 {rload}

* the latches have two states at the operating point, so newton is pointed at the enabled one
.nodeset v(vout)=1 v(en)={vdd} v(pgood)=1 v(bok)={vdd} v(light)={lightrange ? 1 : 0}
+ v(xldo.light_h)={lightrange ? vdd : 0} v(xldo.xa)={lightrange ? 0 : vdd}
+ v(xldo.xb)={lightrange ? vdd : 0} v(xldo.ok)={vdd} v(xldo.okb)=0 v(xldo.held)={vdd} v(xldo.pgr)=0
