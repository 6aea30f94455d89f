* rhorail quiescent current from the rail in each range, no load, from a transient
.include ../spice/ldo.sp
.include lib/lightdrv.sp

.option trtol=1 chgtol=1e-15

* light range requested
vstepa srca 0 pwl(0 0 1u 0 1.01u {vdd})
rsrca srca vrecta 50
xstorea vrecta 0 cap_cmim w=816u l=816u
xbiasa vrecta 0 ib_eaa ib_pga boka ibias
xgooda vrecta 0 vrefa ib_pga boka ena pgood
vrefa vrefsrca 0 0.4
rrefa vrefsrca vrefa 10k
vsela selsrca 0 0
rsela selsrca sela 10k
xdrivea sela lighta vouta 0 lightdrv
xldoa vrecta 0 vouta fba fba vrefa ib_eaa ena lighta pgooda ldo
xloada vouta 0 cap_cmim w=258u l=258u

* heavy range requested
vstepb srcb 0 pwl(0 0 1u 0 1.01u {vdd})
rsrcb srcb vrectb 50
xstoreb vrectb 0 cap_cmim w=816u l=816u
xbiasb vrectb 0 ib_eab ib_pgb bokb ibias
xgoodb vrectb 0 vrefb ib_pgb bokb enb pgood
vrefb vrefsrcb 0 0.4
rrefb vrefsrcb vrefb 10k
vselb selsrcb 0 {vlogic}
rselb selsrcb selb 10k
xdriveb selb lightb voutb 0 lightdrv
xldob vrectb 0 voutb fbb fbb vrefb ib_eab enb lightb pgoodb ldo
xloadb voutb 0 cap_cmim w=258u l=258u

.control
set num_threads=1
save vrecta vrectb vouta voutb xldoa.light_h xldob.light_h vstepa#branch vstepb#branch
tran 20n 120u

* the storage has settled long before the window, so the source current is the draw
let ia = -1e30
let ib = -1e30
let va = -1e30
let vb = -1e30
let ha = -1e30
let hb = -1e30
let ra = -1e30
let rb = -1e30
meas tran ia avg i(vstepa) from=100u to=120u
meas tran ib avg i(vstepb) from=100u to=120u
meas tran va avg v(vouta) from=100u to=120u
meas tran vb avg v(voutb) from=100u to=120u
meas tran ha find v(xldoa.light_h) at=120u
meas tran hb find v(xldob.light_h) at=120u
meas tran ra find v(vrecta) at=120u
meas tran rb find v(vrectb) at=120u
if ia < -1e29 | ib < -1e29 | va < -1e29 | vb < -1e29 | ha < -1e29 | hb < -1e29 | ra < -1e29 | rb < -1e29
  echo "error: a current, output or range measure failed"
  quit 1
end

* an idle current means nothing unless the output regulates in the range asked for
if abs(va - 1) > 0.05 | abs(vb - 1) > 0.05
  echo "error: output out of regulation, light $&va V, heavy $&vb V"
  quit 1
end
if ha < 0.7 * ra | hb > 0.3 * rb
  echo "error: range not as requested, light_h $&ha V in light, $&hb V in heavy"
  quit 1
end

let iq_light_ua = -ia * 1e6
let iq_heavy_ua = -ib * 1e6
echo "vout_light_v = $&va"
echo "vout_heavy_v = $&vb"
echo "iq_light_ua = $&iq_light_ua"
echo "iq_heavy_ua = $&iq_heavy_ua"
quit 0
.endc
.end
