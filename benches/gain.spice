GOATS buffer gain error, pad at 10% and 90% inputs
* ---------------------------------------------------------------------------
* gain.spice  slope of the buffer path between 10% and 90% of VDD
* ---------------------------------------------------------------------------
.include netlist/goats_buffer.spice
.include benches/channel.spice
.param input_frac = 0.1

* supplies and bias
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
venb  enb 0 0
xbias vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias

* second output pair, loaded as buffer B's reference diodes
xdn_b ibn_b ibn_b 0   0   sg13_hv_nmos w=8u  l=4u
xdp_b ibp_b ibp_b vdd vdd sg13_hv_pmos w=40u l=3u ng=2

* source, channel and bus
vsrc   src   0 {input_frac*vdd}
xchannel src bus vdd 0 bench_channel

* buffer and pad load
xdut  bus pad ibn ibp en enb vdd 0 goats_buffer
rload pad 0 1k
cload pad 0 10p
cpad  pad 0 0.3p

.control
alterparam input_frac = 0.1
reset
op
let in_low  = v(src)
let pad_low = v(pad)
alterparam input_frac = 0.9
reset
op
let in_high  = v(src)
let pad_high = v(pad)
let slope = (pad_high - op1.pad_low) / (in_high - op1.in_low)
let gain_error_pct = abs(1 - slope) * 100
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
