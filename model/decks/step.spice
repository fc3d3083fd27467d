GOATS model bench: large step, 10% to 90% of VDD and back
* ---------------------------------------------------------------------------
* step.spice  both buffers, each through one channel into its pad load
* ---------------------------------------------------------------------------
.include netlist/goats_buffer.spice
.include benches/channel.spice
.param t_rise = 100n
.param t_fall = 1.6u
.param t_edge = 1n

* supplies and bias
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
venb  enb 0 0
xbias vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias

* source
vsrc     src 0 pwl(0 {0.1*vdd} {t_rise} {0.1*vdd} {t_rise + t_edge} {0.9*vdd}
+                  {t_fall} {0.9*vdd} {t_fall + t_edge} {0.1*vdd})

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
save v(src) v(bus) v(pad) v(bus_b) v(pad_b)
tran 0.5n 3.1u 0 0.5n
wrdata step.txt v(src) v(bus) v(pad) v(bus_b) v(pad_b)
.endc
.end
