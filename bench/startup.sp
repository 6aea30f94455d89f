startup: regulator start-up from a rail step, light range requested and not
.include ../spice/ldo.sp
.include lib/lightdrv.sp

* the series resistance of the kit capacitors makes the rail and the output stiff, and with the
* default trtol and chgtol the time step collapses at the power-good edge, at 1.4 V in some
* mismatch samples
.option trtol=1 chgtol=1e-15

* rail step to 1.8 V whatever the corner
vstep src 0 pwl(0 0 1u 0 1.01u 1.8)

* light range requested
rsrca src vrecta 50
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
rsrcb src vrectb 50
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
save vrecta pgooda vouta voutb xldoa.light_h
tran 10n 30u

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vrecta) v(pgooda) v(vouta) v(voutb)

let light = -1e30
let heavy = -1e30
meas tran light when v(vouta)=0.95 rise=1
meas tran heavy when v(voutb)=0.95 rise=1
if light < -1e29 | heavy < -1e29
  echo "error: output never reached 0.95 V"
  quit 1
end
let t_start_light_us = (light - 1u) * 1e6
let t_start_heavy_us = (heavy - 1u) * 1e6
let t_start_us = max(t_start_light_us, t_start_heavy_us)
echo "t_start_light_us = $&t_start_light_us"
echo "t_start_heavy_us = $&t_start_heavy_us"
echo "t_start_us = $&t_start_us"

* the light request must have taken effect once the output is up
let lighth = -1e30
meas tran lighth find v(xldoa.light_h) at=30u
if lighth < 1
  echo "error: light range not selected after start-up"
  quit 1
end
quit 0
.endc
.end
