core_dc: regulator core alone with its divider, heavy range, 100 uA load

* rail through the bench source resistance
vdd src 0 {vdd}
rsrc src vrect 50

* the reference's nominal 0.2 uA into the bias diode
ibias ib_ea 0 200n

* enabled, heavy range, 0.4 V reference
ren vrect en 10k
rlight light_h 0 10k
vref vrefsrc 0 0.4
rref vrefsrc vref 10k

xcore vrect 0 vout fb vref ib_ea en light_h ldo_core

* feedback divider as in the regulator: five rhigh units, tap at two fifths
xrd1 vout d1 0 rhigh w=2u l=352u
xrd2 d1 d2 0 rhigh w=2u l=352u
xrd3 d2 fb 0 rhigh w=2u l=352u
xrd4 fb d4 0 rhigh w=2u l=352u
xrd5 d4 0 0 rhigh w=2u l=352u

xload vout 0 cap_cmim w=258u l=258u
iload vout 0 100u

.control
set num_threads=1
* where newton fails the transient operating point takes over
optran 1 1 1 1u 200u 0
op
let output = v(vout)
let current = -i(vdd) * 1e6
if output < 0.5
  echo "error: the core does not regulate, vout = $&output"
  quit 1
end
echo "vout_v = $&output"
echo "idd_ua = $&current"
quit 0
.endc
.end
