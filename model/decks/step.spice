GOATS model bench: large step, 10% to 90% of VDD and back
* ---------------------------------------------------------------------------
* step.spice  buffer step through one channel into the pad load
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

* second output pair, loaded as buffer B's reference diodes
xdn_b ibn_b ibn_b 0   0   sg13_hv_nmos w=8u  l=4u
xdp_b ibp_b ibp_b vdd vdd sg13_hv_pmos w=40u l=3u ng=2

* source, channel and bus
vsrc     src 0 pwl(0 {0.1*vdd} {t_rise} {0.1*vdd} {t_rise + t_edge} {0.9*vdd}
+                  {t_fall} {0.9*vdd} {t_fall + t_edge} {0.1*vdd})
xchannel src bus vdd 0 bench_channel

* buffer and pad load
xdut  bus pad ibn ibp en enb vdd 0 goats_buffer
rload pad 0 1k
cload pad 0 10p
cpad  pad 0 0.3p

.control
save v(src) v(bus) v(pad)
tran 0.5n 3.1u 0 0.5n
wrdata step.txt v(src) v(bus) v(pad)
.endc
.end
