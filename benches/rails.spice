GOATS buffer reads at the rails
* ---------------------------------------------------------------------------
* rails.spice  pad error at 0 V, VDD - 0.25 V and VDD
* ---------------------------------------------------------------------------
.include netlist/goats_buffer.spice
.include benches/channel.spice
.param input_frac  = 0
.param input_back  = 0
.param load_value  = 1k

* supplies and bias
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
venb  enb 0 0
xbias vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias

* second output pair, loaded as buffer B's reference diodes
xdn_b ibn_b ibn_b 0   0   sg13_hv_nmos w=8u  l=4u
xdp_b ibp_b ibp_b vdd vdd sg13_hv_pmos w=40u l=3u ng=2

* source, channel and bus
vsrc   src   0 {input_frac*vdd - input_back}
xchannel src bus vdd 0 bench_channel

* buffer and pad load
xdut  bus pad ibn ibp en enb vdd 0 goats_buffer
rload pad 0 {load_value}
cload pad 0 10p
cpad  pad 0 0.3p

.control
alterparam input_frac  = 0
alterparam load_value  = 1k
reset
op
let rail_low_error_mv = abs(v(pad) - v(src)) * 1000
echo "rail_low_error_mv = $&rail_low_error_mv"

alterparam input_frac  = 1
alterparam input_back  = 0.25
reset
op
let rail_high_error_mv = abs(v(pad) - v(src)) * 1000
echo "rail_high_error_mv = $&rail_high_error_mv"

alterparam input_back  = 0
alterparam load_value  = 100k
reset
op
let rail_top_error_mv = abs(v(pad) - v(src)) * 1000
echo "rail_top_error_mv = $&rail_top_error_mv"
.endc
.end
