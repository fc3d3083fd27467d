GOATS path A rejection of the 3.3 V supply
* ---------------------------------------------------------------------------
* supply_rejection.spice  VDD to pad, mid-supply input
* ---------------------------------------------------------------------------
* The enable and the selected gate follow VDD, as the level shifters' outputs
* do, while the sensed node and the load stay on VSS.
.include netlist/goats_buffer.spice
.include benches/channel.spice

* supplies and bias
vvdd  vdd 0 dc {vdd} ac 1
venb  enb 0 0
xbias vdd 0 vdd enb ibn ibp ibn_b ibp_b goats_bias

* second output pair, loaded as buffer B's reference diodes
xdn_b ibn_b ibn_b 0   0   sg13_hv_nmos w=8u  l=4u
xdp_b ibp_b ibp_b vdd vdd sg13_hv_pmos w=40u l=3u ng=2

* source, channel and bus
vsrc     src 0 {0.5*vdd}
xchannel src bus vdd 0 bench_channel

* buffer and pad load
xdut  bus pad ibn ibp vdd enb vdd 0 goats_buffer
rload pad 0 1k
cload pad 0 10p
cpad  pad 0 0.3p

.control
ac dec 20 1k 100meg
let rejection_db = -db(v(pad) / v(vdd))
meas ac at_10k  find rejection_db at=10k
meas ac at_100k find rejection_db at=100k
meas ac at_1m   find rejection_db at=1meg
let rejection_10k_db  = at_10k
let rejection_100k_db = at_100k
let rejection_1m_db   = at_1m
echo "rejection_10k_db = $&rejection_10k_db"
echo "rejection_100k_db = $&rejection_100k_db"
echo "rejection_1m_db = $&rejection_1m_db"
.endc
.end
