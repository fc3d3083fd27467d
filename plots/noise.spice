GOATS buffer output noise estimate under the pad load
* ---------------------------------------------------------------------------
* noise.spice  output noise of the closed buffer path
* ---------------------------------------------------------------------------
* Small-signal .noise of the path that the gain bench reads, 1 kOhm source
* and channel included. ngspice gives no noise in transient, so these figures
* are an estimate.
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
vsrc     src 0 dc {vin_frac*vdd} ac 1
xchannel src bus vdd 0 bench_channel

* buffer and pad load
xdut  bus pad ibn ibp en enb vdd 0 goats_buffer
rload pad 0 1k
cload pad 0 10p
cpad  pad 0 0.3p

.control
noise v(pad) vsrc dec 20 1 1g

* densities at whole decades, 20 points a decade from 1 Hz
setplot noise1
let density_1k_nv    = 1e9 * onoise_spectrum[60]
let density_100k_nv  = 1e9 * onoise_spectrum[100]
let density_10meg_nv = 1e9 * onoise_spectrum[140]
echo "density_1k_nv = $&density_1k_nv"
echo "density_100k_nv = $&density_100k_nv"
echo "density_10meg_nv = $&density_10meg_nv"

* output noise from 1 Hz to 1 GHz
setplot noise2
let total_uv = 1e6 * onoise_total
echo "total_uv = $&total_uv"
.endc
.end
