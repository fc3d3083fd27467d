GOATS model bench: DC transfer of both buffers into 1 kOhm
* ---------------------------------------------------------------------------
* dc.spice  pads against input from 0 V to VDD
* ---------------------------------------------------------------------------
.include netlist/goats_buffer.spice
.include benches/channel.spice

* supplies and bias
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
venb  enb 0 0
xbias vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias

* source, swept as a fraction of VDD
vfrac    frac 0 0
esrc     src  0 frac 0 {vdd}

* buffer A, channel and pad load
xchannel src bus vdd 0 bench_channel
xdut     bus pad ibn ibp en enb vdd 0 goats_buffer
rload    pad 0 1k
cload    pad 0 10p
cpad     pad 0 0.3p

* buffer B on the second output pair
xchannel_b src bus_b vdd 0 bench_channel
xdut_b     bus_b pad_b ibn_b ibp_b en enb vdd 0 goats_buffer
rload_b    pad_b 0 1k
cload_b    pad_b 0 10p
cpad_b     pad_b 0 0.3p

.control
dc vfrac 0 1.001 0.0025
wrdata dc.txt v(src) v(pad) v(pad_b)
.endc
.end
