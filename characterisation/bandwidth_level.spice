GOATS buffer closed-loop bandwidth at one input level
* ---------------------------------------------------------------------------
* bandwidth_level.spice  source to pad, -3 dB frequency by input level
* ---------------------------------------------------------------------------
* The circuit is that of benches/bandwidth.spice with the source level as a
* parameter. The curve file feeds the bandwidth plot.
.include netlist/goats_buffer.spice
.include benches/channel.spice
.param level = 0.5
.csparam input_fraction = {level}

* supplies and bias
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
venb  enb 0 0
xbias vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias

* second output pair, loaded as buffer B's reference diodes
xdn_b ibn_b ibn_b 0   0   sg13_hv_nmos w=8u  l=4u
xdp_b ibp_b ibp_b vdd vdd sg13_hv_pmos w=40u l=3u ng=2

* source, channel and bus
vsrc     src 0 dc {level*vdd} ac 1
xchannel src bus vdd 0 bench_channel

* buffer and pad load
xdut  bus pad ibn ibp en enb vdd 0 goats_buffer
rload pad 0 1k
cload pad 0 10p
cpad  pad 0 0.3p

.control
ac dec 50 1k 1g
let gain_db = db(v(pad) / v(src))
meas ac f3db when gain_db=-3 fall=1
let f3db_mhz = f3db / 1e6

* buffer alone and channel alone
let buffer_db  = db(v(pad) / v(bus))
let channel_db = db(v(bus) / v(src))
meas ac buffer_f3db  when buffer_db=-3  fall=1
meas ac channel_f3db when channel_db=-3 fall=1
let buffer_f3db_mhz  = buffer_f3db / 1e6
let channel_f3db_mhz = channel_f3db / 1e6

* curve and its labels, one row a frequency
let level   = 0 * gain_db + input_fraction
let f3db_hz = 0 * gain_db + f3db
set wr_singlescale
set wr_vecnames
wrdata bandwidth_curve.txt gain_db level f3db_hz

echo "f3db_mhz = $&f3db_mhz"
echo "buffer_f3db_mhz = $&buffer_f3db_mhz"
echo "channel_f3db_mhz = $&channel_f3db_mhz"
.endc
.end
