bias_start: reference start-up after a slow rail ramp and a fast rail step

* slow ramp, 0 to vdd over 1 ms
vramp sramp 0 pwl(0 0 1m {vdd})
rramp sramp vramp 50
xcramp vramp 0 cap_cmim w=816.5u l=816.5u
xramp vramp 0 earamp pgramp bokramp ibias
vearamp earampt earamp 0
xpearamp earampt earampt vramp vramp sg13_hv_pmos w=1u l=2u
xpgramp pgramp pgramp vramp vramp sg13_hv_pmos w=1u l=2u

* fast step to vdd, 10 ns edge
vstep sstep 0 pwl(0 0 100u 0 100.01u {vdd})
rstep sstep vrstep 50
xcstep vrstep 0 cap_cmim w=816.5u l=816.5u
vddstep vrstep vstep 0
xstep vstep 0 eastep pgstep bokstep ibias
veastep eastept eastep 0
xpeastep eastept eastept vstep vstep sg13_hv_pmos w=1u l=2u
xpgstep pgstep pgstep vstep vstep sg13_hv_pmos w=1u l=2u

.csparam rail={vdd}

.control
set num_threads=1
save vearamp#branch veastep#branch vddstep#branch bokramp bokstep
tran 50n 1.2m

let iramp = -1e30
let istep = -1e30
let idd = -1e30
let bokr = -1e30
let boks = -1e30
meas tran iramp avg i(vearamp) from=1.15m to=1.2m
meas tran istep avg i(veastep) from=1.15m to=1.2m
meas tran idd avg i(vddstep) from=1.15m to=1.2m
meas tran bokr find v(bokramp) at=1.2m
meas tran boks find v(bokstep) at=1.2m
if iramp < -1e29
  echo "error: iref_ramp_ua not measured"
  quit 1
end
if istep < -1e29
  echo "error: iref_step_ua not measured"
  quit 1
end
if idd < -1e29
  echo "error: idd_ua not measured"
  quit 1
end
if bokr < -1e29
  echo "error: bok_v not measured after the ramp"
  quit 1
end
if boks < -1e29
  echo "error: bok_v not measured after the step"
  quit 1
end

* ready flag against the step's output current, which must be past half when the flag rises
let t_ready = -1e30
let t_half = -1e30
let ready_level = 0.5 * rail
let half_current = 0.5 * istep
meas tran t_ready when v(bokstep)=$&ready_level rise=1 from=100u
meas tran t_half when i(veastep)=$&half_current rise=1 from=100u
if t_ready < -1e29
  echo "error: bok never rose after the step"
  quit 1
end
if t_half < -1e29
  echo "error: the step's output current never reached half its final value"
  quit 1
end
let bok_early_ns = max(0, (t_half - t_ready) * 1e9)

let iref_ramp_ua = iramp * 1e6
let iref_step_ua = istep * 1e6
let iref_ua = min(iref_ramp_ua, iref_step_ua)
let idd_ua = idd * 1e6
let bok_v = min(bokr, boks)
echo "iref_ramp_ua = $&iref_ramp_ua"
echo "iref_step_ua = $&iref_step_ua"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
echo "bok_v = $&bok_v"
echo "bok_early_ns = $&bok_early_ns"
quit 0
.endc

.end
