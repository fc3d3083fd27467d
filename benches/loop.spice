GOATS buffer loop gain, broken at the feedback point
* ---------------------------------------------------------------------------
* loop.spice  loop gain and phase margin under the pad load
* ---------------------------------------------------------------------------
* The loop is opened between pad and inn. The inn gate draws no DC current, so
* the inductor closes the loop at DC only and the capacitor injects the test
* signal above a few millihertz. The drawn core's configuration runs this deck
* as core_loop and lists the core alone, so the cells around it are included
* here, and the main configuration drops these copies for its own.
.include netlist/goats_buffer.spice
.include cells/goats_out.spice
.include cells/goats_bias.spice
.include cells/goats_tg.spice
.include benches/channel.spice
.param vin_frac = 0.5
.param cload    = 10p
.param rload    = 1k

* supplies and bias
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
venb  enb 0 0
xbias vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias

* second output pair, loaded as buffer B's reference diodes
xdn_b ibn_b ibn_b 0   0   sg13_hv_nmos w=8u  l=4u
xdp_b ibp_b ibp_b vdd vdd sg13_hv_pmos w=40u l=3u ng=2

* source, channel and bus
vsrc   src   0 {vin_frac*vdd}
xchannel src bus vdd 0 bench_channel

* buffer, opened at the feedback point
xdut   bus inn pad ibn ibp en enb vdd 0 goats_buffer_open
lbreak pad   inn 1e9
cbreak drive inn 1
vtest  drive 0 dc 0 ac 1

* pad load
rload pad 0 {rload}
cl    pad 0 {cload}
cpad  pad 0 0.3p

.control
ac dec 50 0.01 1g
let loop       = -v(pad) / v(inn)
let mag        = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac ugf when mag=0 fall=1
meas ac phase_unity find loop_phase when mag=0 fall=1
let pm_deg       = 180 + phase_unity
let ugf_mhz      = ugf / 1e6
let loop_gain_db = mag[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
