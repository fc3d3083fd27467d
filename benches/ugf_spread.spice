GOATS buffer loop unity-gain frequency at four input levels
* ---------------------------------------------------------------------------
* ugf_spread.spice  loop crossover spread over the input range
* ---------------------------------------------------------------------------
* The circuit is that of benches/loop.spice, opened between pad and inn. The
* core is sized so that both input pairs carry half the tail where the input
* equals the current switch's gate, so the hand-over input is read from vsw
* at the operating point and each crossover is measured in the same run.
* benches/ugf_spread.py takes the spread from ugf_spread.txt.
.include netlist/goats_buffer.spice
.include cells/goats_out.spice
.include cells/goats_bias.spice
.include cells/goats_tg.spice
.include benches/channel.spice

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

* buffer, opened at the feedback point
xdut   bus inn pad ibn ibp en enb vdd 0 goats_buffer_open
lbreak pad   inn 1e9
cbreak drive inn 1
vtest  drive 0 dc 0 ac 1

* pad load
rload pad 0 1k
cl    pad 0 10p
cpad  pad 0 0.3p

.control
* hand-over level
op
let handover_v = v(xdut.xcore.vsw)
let input_10   = 0.1 * v(vdd)
let input_50   = 0.5 * v(vdd)
let input_90   = 0.9 * v(vdd)
set handover_v = "$&handover_v"
set input_10   = "$&input_10"
set input_50   = "$&input_50"
set input_90   = "$&input_90"

* Each level keeps a measure of its own name, so a failed one voids the run
* instead of keeping the level before it.
alter vsrc dc = $input_10
ac dec 50 0.01 1g
let mag_10 = db(-v(pad) / v(inn))
meas ac ugf_10 when mag_10=0 fall=1
let ugf_10_mhz = ugf_10 / 1e6
set ugf_10_mhz = "$&ugf_10_mhz"

alter vsrc dc = $input_50
ac dec 50 0.01 1g
let mag_50 = db(-v(pad) / v(inn))
meas ac ugf_50 when mag_50=0 fall=1
let ugf_50_mhz = ugf_50 / 1e6
set ugf_50_mhz = "$&ugf_50_mhz"

alter vsrc dc = $input_90
ac dec 50 0.01 1g
let mag_90 = db(-v(pad) / v(inn))
meas ac ugf_90 when mag_90=0 fall=1
let ugf_90_mhz = ugf_90 / 1e6
set ugf_90_mhz = "$&ugf_90_mhz"

alter vsrc dc = $handover_v
ac dec 50 0.01 1g
let mag_handover = db(-v(pad) / v(inn))
meas ac ugf_handover when mag_handover=0 fall=1
let ugf_handover_mhz = ugf_handover / 1e6
set ugf_handover_mhz = "$&ugf_handover_mhz"

echo "ugf_10_mhz $ugf_10_mhz"             > ugf_spread.txt
echo "ugf_50_mhz $ugf_50_mhz"            >> ugf_spread.txt
echo "ugf_90_mhz $ugf_90_mhz"            >> ugf_spread.txt
echo "ugf_handover_mhz $ugf_handover_mhz" >> ugf_spread.txt
echo "handover_v $handover_v"            >> ugf_spread.txt

echo "ugf_10_mhz = $ugf_10_mhz"
echo "ugf_50_mhz = $ugf_50_mhz"
echo "ugf_90_mhz = $ugf_90_mhz"
echo "ugf_handover_mhz = $ugf_handover_mhz"
echo "handover_v = $handover_v"
.endc
.end
