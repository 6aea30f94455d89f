* starting guesses for the regulator core's bias nodes. without them newton misses the operating
* point at a 1.4 V rail and the transient operating point that takes over can stall in the ac's
* own operating point.
.nodeset v(xldo.xcore.vbp)={vdd-1.0} v(xldo.xcore.pbl)={vdd-0.39} v(xldo.xcore.pbr)={vdd-0.02}
+ v(xldo.xcore.vbh)=0.62 v(xldo.xcore.vbnc)=1.2 v(xldo.xcore.src)=0.26 v(xldo.xcore.gate)={vdd-0.8}
+ v(xldo.xcore.fr)=0.42 v(xldo.xcore.fl)=0.42 v(xldo.xcore.dl)={vdd-0.55} v(xldo.xcore.vbns)=0.45
+ v(xldo.xcore.pcl)={vdd-0.35} v(xldo.xcore.pcr)={vdd-0.35} v(xldo.xcore.tail)=0.8
