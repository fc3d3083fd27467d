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
xbias vdd 0 en enb ibn ibp goats_bias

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
