* starting guesses for the regulator core's bias nodes. without them newton misses the operating
* point at a 1.4 V rail and the transient operating point that takes over can stall in the ac's
* own operating point.
.nodeset v(xldo.xcore.vbp)={vdd-0.95} v(xldo.xcore.pbl)={vdd-0.37} v(xldo.xcore.pbr)={vdd-0.02}
+ v(xldo.xcore.vbh)=0.62 v(xldo.xcore.vbnc)=1.15 v(xldo.xcore.src)=0.22 v(xldo.xcore.gate)={vdd-0.8}
+ v(xldo.xcore.fr)=0.42 v(xldo.xcore.fl)=0.42 v(xldo.xcore.dl)={vdd-0.5} v(xldo.xcore.vbns)=0.45
+ v(xldo.xcore.pcl)={vdd-0.35} v(xldo.xcore.pcr)={vdd-0.35} v(xldo.xcore.tail)=0.8
+ v(xldo.xcore.gd)={vdd-0.8} v(xldo.xcore.gh)={vdd-0.8} v(xldo.xcore.enb)=0
