GOATS model bench: loop gain at 10%, 50% and 90% of VDD
* ---------------------------------------------------------------------------
* loop.spice  loop gain broken at the feedback point, 10 pF load
* ---------------------------------------------------------------------------
* The loop is opened as in the loop bench. The inductor closes it at DC and
* the capacitor injects the test signal.
.include netlist/goats_buffer.spice
.include benches/channel.spice
.param vin_frac = 0.5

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
cload pad 0 10p
cpad  pad 0 0.3p

.control
let loop = 0
alterparam vin_frac = 0.1
reset
ac dec 50 1k 1g
let loop       = -v(pad) / v(inn)
let loop_db    = db(loop)
let loop_phase = cph(loop) * 180 / pi
wrdata loop_10.txt loop_db loop_phase

alterparam vin_frac = 0.5
reset
ac dec 50 1k 1g
let loop       = -v(pad) / v(inn)
let loop_db    = db(loop)
let loop_phase = cph(loop) * 180 / pi
wrdata loop_50.txt loop_db loop_phase

alterparam vin_frac = 0.9
reset
ac dec 50 1k 1g
let loop       = -v(pad) / v(inn)
let loop_db    = db(loop)
let loop_phase = cph(loop) * 180 / pi
wrdata loop_90.txt loop_db loop_phase
.endc
.end
