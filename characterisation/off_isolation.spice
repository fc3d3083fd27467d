GOATS off isolation of mux A at 1 MHz
* ---------------------------------------------------------------------------
* off_isolation.spice  signal on an off channel, pad A reading another
* ---------------------------------------------------------------------------
* The kit's hv MOS models give an off gate almost no capacitance from source
* to drain (about 3e-21 F), so an off channel couples to the bus mostly
* through wiring that the schematic lacks. c_cross stands for that wiring, the
* fringe between the gate's source and drain metal and where the sense route
* meets the bus, and a run at c_cross = 0 gives what the devices alone pass.
.include netlist/goats_buffer.spice
.param c_cross = 0.5f

* one mux channel as in goats_analog
.subckt channel sel node bus vddl vdd vss
xls sel on off vddl vdd vss goats_ls
xtg node bus on off vdd vss goats_tg
.ends

* ---------------------------------------------------------------- supplies and bias
vvdd  vdd  0 {vdd}
vvddl vddl 0 {vddl}
ven   en   0 {vdd}
venb  enb  0 0
xbias vdd 0 en enb ibn ibp ibn_b ibp_b goats_bias

* second output pair, loaded as buffer B's reference diodes
xdn_b ibn_b ibn_b 0   0   sg13_hv_nmos w=8u  l=4u
xdp_b ibp_b ibp_b vdd vdd sg13_hv_pmos w=40u l=3u ng=2

* ---------------------------------------------------------------- selects
vhigh high_s 0 {vddl}
vlow  low_s  0 0
xbh   high   high_s vddl 0 sg13g2_buf_1
xbl   low    low_s  vddl 0 sg13g2_buf_1

* ---------------------------------------------------------------- sensed nodes
* sense0 carries the signal on an off channel, sense1 is read, and the other
* channels and TG 8 face nodes spread over the range.
vsrc0 src0 0 dc {0.5*vdd} ac 1
vsrc1 src1 0 {0.5*vdd}
vsrc2 src2 0 {0.4*vdd}
vsrc3 src3 0 {0.6*vdd}
vsrc4 src4 0 {0.7*vdd}
vsrc5 src5 0 {0.1*vdd}
vsrc6 src6 0 {0.5*vdd}
vsrc7 src7 0 {0.9*vdd}
vsrc8 src8 0 {0.1*vdd}
rsrc0 src0 sense0 1k
rsrc1 src1 sense1 1k
rsrc2 src2 sense2 1k
rsrc3 src3 sense3 1k
rsrc4 src4 sense4 1k
rsrc5 src5 sense5 1k
rsrc6 src6 sense6 1k
rsrc7 src7 sense7 1k
rsrc8 src8 sense8 1k

* ---------------------------------------------------------------- mux A
xch0  low  sense0 bus vddl vdd 0 channel
xch1  high sense1 bus vddl vdd 0 channel
xch2  low  sense2 bus vddl vdd 0 channel
xch3  low  sense3 bus vddl vdd 0 channel
xch4  low  sense4 bus vddl vdd 0 channel
xch5  low  sense5 bus vddl vdd 0 channel
xch6  low  sense6 bus vddl vdd 0 channel
xch7  low  sense7 bus vddl vdd 0 channel
xch8  low  sense8 bus vddl vdd 0 channel
ccross sense0 bus {c_cross}

* estimated wire loads, as in goats_analog
cw_bus    bus    0 30f
cw_bus8   bus    0 12f
cw_sense0 sense0 0 10f

* ---------------------------------------------------------------- buffer and pad load
xdut  bus pad ibn ibp en enb vdd 0 goats_buffer
rload pad 0 1k
cload pad 0 10p
cpad  pad 0 0.3p

.control
ac dec 10 100k 10meg
let off_db = -db(v(pad) / v(src0))
meas ac at_1m find off_db at=1meg
let off_isolation_db = at_1m
echo "off_isolation_db = $&off_isolation_db"
.endc
.end
