GOATS buffer input offset at one input level
* ---------------------------------------------------------------------------
* offset.spice  pad minus source at DC, mismatch samples
* ---------------------------------------------------------------------------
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
vsrc   src   0 {vin_frac*vdd}
xchannel src bus vdd 0 bench_channel

* buffer and pad load
xdut  bus pad ibn ibp en enb vdd 0 goats_buffer
rload pad 0 1k
cload pad 0 10p
cpad  pad 0 0.3p

.control
op
let offset_mv = (v(pad) - v(src)) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
