GOATS model bench: loop gain at 10%, 50% and 90% of VDD
* ---------------------------------------------------------------------------
* loop.spice  both loops broken at the feedback point, 10 pF load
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

* source
vsrc     src 0 {vin_frac*vdd}

* buffer A, opened at the feedback point, and pad load
xchannel src bus vdd 0 bench_channel
xdut     bus inn pad ibn ibp en enb vdd 0 goats_buffer_open
lbreak   pad   inn 1e9
cbreak   drive inn 1
vtest    drive 0 dc 0 ac 1
rload    pad 0 1k
cload    pad 0 10p
cpad     pad 0 0.3p

* buffer B on the second output pair, opened the same way
xchannel_b src bus_b vdd 0 bench_channel
xdut_b     bus_b inn_b pad_b ibn_b ibp_b en enb vdd 0 goats_buffer_open
lbreak_b   pad_b   inn_b 1e9
cbreak_b   drive_b inn_b 1
vtest_b    drive_b 0 dc 0 ac 1
rload_b    pad_b 0 1k
cload_b    pad_b 0 10p
cpad_b     pad_b 0 0.3p

.control
let loop = 0
let loop_b = 0
alterparam vin_frac = 0.1
reset
ac dec 50 1k 1g
let loop       = -v(pad) / v(inn)
let loop_db    = db(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_b       = -v(pad_b) / v(inn_b)
let loop_b_db    = db(loop_b)
let loop_b_phase = cph(loop_b) * 180 / pi
wrdata loop_10.txt loop_db loop_phase loop_b_db loop_b_phase

alterparam vin_frac = 0.5
reset
ac dec 50 1k 1g
let loop       = -v(pad) / v(inn)
let loop_db    = db(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_b       = -v(pad_b) / v(inn_b)
let loop_b_db    = db(loop_b)
let loop_b_phase = cph(loop_b) * 180 / pi
wrdata loop_50.txt loop_db loop_phase loop_b_db loop_b_phase

alterparam vin_frac = 0.9
reset
ac dec 50 1k 1g
let loop       = -v(pad) / v(inn)
let loop_db    = db(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_b       = -v(pad_b) / v(inn_b)
let loop_b_db    = db(loop_b)
let loop_b_phase = cph(loop_b) * 180 / pi
wrdata loop_90.txt loop_db loop_phase loop_b_db loop_b_phase
.endc
.end
