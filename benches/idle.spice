GOATS output stage idle current against the input level
* ---------------------------------------------------------------------------
* idle.spice  output stage idle current at mid-supply and at vin_frac
* ---------------------------------------------------------------------------
* The output stage runs from a supply of its own, so vvdd_out carries its
* current alone, and with no resistive load that current is the push-pull
* pair's idle current.
.param vin_frac = 0.1
.param t_move   = 10u

* supplies, enable and bias
* The supplies ramp from zero, so the run never rests on an operating point
* that may have failed silently.
vvdd     vdd     0 pwl(0 0 1u {vdd})
vvdd_out vdd_out 0 pwl(0 0 1u {vdd})
ven      en      0 pwl(0 0 1u {vdd})
venb     enb     0 0
xbias    vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias

* second output pair, loaded as buffer B's reference diodes
xdn_b ibn_b ibn_b 0   0   sg13_hv_nmos w=8u  l=4u
xdp_b ibp_b ibp_b vdd vdd sg13_hv_pmos w=40u l=3u ng=2

* input, mid-supply and then vin_frac
vlevel level 0 pwl(0 0.5 {t_move} 0.5 {t_move + 1u} {vin_frac})
binp   inp   0 v = v(level) * v(vdd)

* buffer, closed at the pad
xcore inp pad out gp gn ibn ibp en enb vdd 0 goats_amp_core
xout  gp gn out pad vdd_out 0 goats_out

* estimated wire loads, as in goats_buffer
cw_gp  gp  0 100f
cw_gn  gn  0 60f
cw_out out 0 150f
cw_fb  pad 0 50f

* pad load
cl   pad 0 10p
cpad pad 0 0.3p

.control
save i(vvdd_out) v(pad) v(inp)
tran 1n 20u 0 10n
meas tran idle_mid   avg i(vvdd_out) from=8u  to=10u
meas tran idle_level avg i(vvdd_out) from=18u to=20u
meas tran pad_mid    find v(pad) at=10u
meas tran inp_mid    find v(inp) at=10u
meas tran pad_level  find v(pad) at=20u
meas tran inp_level  find v(inp) at=20u
let idle_mid_ma  = 1000 * abs(idle_mid)
let idle_ma      = 1000 * abs(idle_level)
let idle_ratio   = idle_ma / idle_mid_ma
let pad_mid_error_mv = 1000 * abs(pad_mid - inp_mid)
let pad_error_mv     = 1000 * abs(pad_level - inp_level)
echo "idle_mid_ma = $&idle_mid_ma"
echo "idle_ma = $&idle_ma"
echo "idle_ratio = $&idle_ratio"
echo "pad_mid_error_mv = $&pad_mid_error_mv"
echo "pad_error_mv = $&pad_error_mv"
.endc
.end
