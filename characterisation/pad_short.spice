GOATS pad A shorted to each rail while enabled, and its recovery
* ---------------------------------------------------------------------------
* pad_short.spice  short-circuit current and recovery, mid-supply input
* ---------------------------------------------------------------------------
* The short stands for the tester's relay, an ngspice switch of 0.1 Ohm at
* the pad, outside the macro. It closes within a few picoseconds, so the
* first current through the meter only discharges the pad's own capacitance
* and is not taken as a figure.
.include netlist/goats_buffer.spice
.include benches/channel.spice
.param t_low_on   = 1u
.param t_low_off  = 3u
.param t_high_on  = 6u
.param t_high_off = 8u
.param t_end      = 11u
.param t_edge     = 1n

* supplies and bias
vvdd  vdd 0 {vdd}
ven   en  0 {vdd}
venb  enb 0 0
xbias vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias

* second output pair, loaded as buffer B's reference diodes
xdn_b ibn_b ibn_b 0   0   sg13_hv_nmos w=8u  l=4u
xdp_b ibp_b ibp_b vdd vdd sg13_hv_pmos w=40u l=3u ng=2

* source, channel and bus
vsrc     src 0 {0.5*vdd}
xchannel src bus vdd 0 bench_channel

* buffer, pad current meter and load
xdut   bus pad_out ibn ibp en enb vdd 0 goats_buffer
vmeter pad_out pad 0
rload  pad 0 1k
cload  pad 0 10p
cpad   pad 0 0.3p

* shorts
.model relay sw vt=0.5 vh=0 ron=0.1 roff=1e12
vlow   low_drive  0 pwl(0 0 {t_low_on} 0 {t_low_on + t_edge} 1 {t_low_off} 1 {t_low_off + t_edge} 0)
vhigh  high_drive 0 pwl(0 0 {t_high_on} 0 {t_high_on + t_edge} 1 {t_high_off} 1 {t_high_off + t_edge} 0)
slow   pad 0   low_drive  0 relay
shigh  pad vdd high_drive 0 relay

.control
save v(pad) i(vmeter)
tran 1n 11u 0 2n

* current out of the pad, the last 200 ns of each short
meas tran i_low  avg i(vmeter) from=2.8u to=3u
meas tran i_high avg i(vmeter) from=7.8u to=8u
let short_low_ma       = 1000 * i_low
let short_high_ma      = -1000 * i_high

* recovery to 0.1% of the final pad level after each release
meas tran final_low  avg v(pad) from=5.8u  to=6u
meas tran final_high avg v(pad) from=10.8u to=11u
let outside_low  = abs(v(pad) - final_low)  / (0.001 * final_low)
let outside_high = abs(v(pad) - final_high) / (0.001 * final_high)
meas tran back_low  when outside_low=1  fall=last from=3u to=6u
meas tran back_high when outside_high=1 fall=last from=8u to=11u
let recover_low_ns  = 1e9 * (back_low - 3u)
let recover_high_ns = 1e9 * (back_high - 8u)

echo "short_low_ma = $&short_low_ma"
echo "short_high_ma = $&short_high_ma"
echo "recover_low_ns = $&recover_low_ns"
echo "recover_high_ns = $&recover_high_ns"
.endc
.end
