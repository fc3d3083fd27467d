GOATS buffer loop gain and phase, written out for the datasheet
* ---------------------------------------------------------------------------
* loop_curve.spice  loop gain curve under the pad load
* ---------------------------------------------------------------------------
* The circuit is that of benches/loop.spice, opened between pad and inn.
.include netlist/goats_buffer.spice
.include benches/channel.spice
.param vin_frac = 0.5
.param cload    = 10p
.csparam input_fraction = {vin_frac}

* supplies and bias
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
venb  enb 0 0
xbias vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias

* second output pair, loaded as buffer B's reference diodes
xdn_b ibn_b ibn_b 0   0   sg13_hv_nmos w=8u  l=4u
xdp_b ibp_b ibp_b vdd vdd sg13_hv_pmos w=40u l=3u ng=2

* source, channel and bus
vsrc     src 0 {vin_frac*vdd}
xchannel src bus vdd 0 bench_channel

* buffer, opened at the feedback point
xdut   bus inn pad ibn ibp en enb vdd 0 goats_buffer_open
lbreak pad   inn 1e9
cbreak drive inn 1
vtest  drive 0 dc 0 ac 1

* pad load
rload pad 0 1k
cl    pad 0 {cload}
cpad  pad 0 0.3p

.control
ac dec 50 0.01 1g
let loop       = -v(pad) / v(inn)
let mag        = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac ugf when mag=0 fall=1
meas ac phase_unity find loop_phase when mag=0 fall=1
let pm_deg  = 180 + phase_unity
let ugf_mhz = ugf / 1e6

* curve and its labels, one row a frequency
let gain_db     = mag
let phase_deg   = loop_phase
let level       = 0 * mag + input_fraction
let margin_deg  = 0 * mag + pm_deg
let crossing_hz = 0 * mag + ugf
set wr_singlescale
set wr_vecnames
wrdata loop_curve.txt gain_db phase_deg level margin_deg crossing_hz

echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
