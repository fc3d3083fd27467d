GOATS model bench: buffer DC transfer into 1 kOhm
* ---------------------------------------------------------------------------
* dc.spice  pad against input from 0 V to VDD
* ---------------------------------------------------------------------------
.include netlist/goats_buffer.spice
.include benches/channel.spice

* supplies and bias
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
venb  enb 0 0
xbias vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias

* second output pair, loaded as buffer B's reference diodes
xdn_b ibn_b ibn_b 0   0   sg13_hv_nmos w=8u  l=4u
xdp_b ibp_b ibp_b vdd vdd sg13_hv_pmos w=40u l=3u ng=2

* source, channel and bus, swept as a fraction of VDD
vfrac    frac 0 0
esrc     src  0 frac 0 {vdd}
xchannel src bus vdd 0 bench_channel

* buffer and pad load
xdut  bus pad ibn ibp en enb vdd 0 goats_buffer
rload pad 0 1k
cload pad 0 10p
cpad  pad 0 0.3p

.control
dc vfrac 0 1.001 0.0025
wrdata dc.txt v(src) v(pad)
.endc
.end
