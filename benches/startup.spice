GOATS bias start-up from a 1 us supply ramp
* ---------------------------------------------------------------------------
* startup.spice  bias start-up and power-down currents
* ---------------------------------------------------------------------------

* supply ramp, enable follows the supply
vsup   0 vdd pwl(0 0 1u {-vdd})
ren    vdd en 1k
renb   enb 0 1k

* bias under test, loaded with copies of the core's reference diodes
xdut   vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias
vin    ibn ibn_load 0
xdn    ibn_load ibn_load 0 0 sg13_hv_nmos w=8u l=4u ng=1
vip    ibp_load ibp 0
xdp    ibp_load ibp_load vdd vdd sg13_hv_pmos w=40u l=3u ng=1
xdn_b  ibn_b ibn_b 0 0 sg13_hv_nmos w=8u l=4u ng=1
xdp_b  ibp_b ibp_b vdd vdd sg13_hv_pmos w=40u l=3u ng=2

* second copy held disabled for the off currents
roff   vdd enb_off 1k
ron    en_off 0 1k
xoff   vdd 0 en_off enb_off ibn_off ibp_off ibn_b_off ibp_b_off goats_bias
voffn  ibn_off ibn_off_load 0
xdn2   ibn_off_load ibn_off_load 0 0 sg13_hv_nmos w=8u l=4u ng=1
voffp  ibp_off_load ibp_off 0
xdp2   ibp_off_load ibp_off_load vdd vdd sg13_hv_pmos w=40u l=3u ng=1
voffnb ibn_b_off ibn_b_off_load 0
xdn2_b ibn_b_off_load ibn_b_off_load 0 0 sg13_hv_nmos w=8u l=4u ng=1
voffpb ibp_b_off_load ibp_b_off 0
xdp2_b ibp_b_off_load ibp_b_off_load vdd vdd sg13_hv_pmos w=40u l=3u ng=2

.control
tran 5n 20u 0 20n
let iref = i(vin)
let n = length(iref)
let final = iref[n-1]

* A reference under 2 uA at the end has not started, so the run reports its
* full length; that keeps the figure finite for a dead branch.
let start = 20
if final > 2e-6
  let err = abs(iref - final) - 0.02*final
  meas tran last_outside when err=0 fall=last
  let start = last_outside*1e6
end
let ibn_ua = final*1e6
let ibp_ua = i(vip)[n-1]*1e6
let kick_mv = v(xdut.kick)[n-1]*1e3
meas tran idd_a avg i(vsup) from=15u to=20u
let idd_ua = idd_a*1e6
let off_a = max(abs(i(voffn)[n-1]), abs(i(voffp)[n-1]))
let off_b = max(abs(i(voffnb)[n-1]), abs(i(voffpb)[n-1]))
let off_na = max(off_a, off_b)*1e9
echo "start_us = $&start"
echo "ibn_ua = $&ibn_ua"
echo "ibp_ua = $&ibp_ua"
echo "kick_mv = $&kick_mv"
echo "idd_ua = $&idd_ua"
echo "off_na = $&off_na"
.endc
.end
