GOATS quiescent supply current, both buffers enabled, no load
* ---------------------------------------------------------------------------
* quiescent.spice  analog macro idle current from a transient
* ---------------------------------------------------------------------------
.include netlist/goats_analog.spice
.include benches/receiver_mirror.spice

.param t_edge  = 1n
.param t_en    = 2.5u
.param t_sel   = 3u

* ---------------------------------------------------------------- supplies
vvss  vss  0 0
vvddl vddl 0 pwl(0 0 1u {vddl})
vvdd  vdd  0 pwl(0 0 1u 0 2u {vdd})

* ---------------------------------------------------------------- mid-supply input
* Every sense node sits at VDD/2, so no channel rests against a rail.
emid  mid 0 vdd 0 0.5
rsrc0 mid sense0 1k
rsrc1 mid sense1 1k
rsrc2 mid sense2 1k
rsrc3 mid sense3 1k
rsrc4 mid sense4 1k

* ---------------------------------------------------------------- receiver bias currents
* The receiver's mirrors run from a supply of their own, so vvdd carries the
* macro's current alone. They feed 5, 20, 50 and 100 uA as in a pair read.
vvdd_rx vdd_rx  0       pwl(0 0 1u 0 2u {vdd})
irx     rx_gate 0       pwl(0 0 2u 0 2.5u 5u)
xrx     rx_gate t0 t1 t2 t3 vdd_rx receiver_mirror

* ---------------------------------------------------------------- enable and one select a path
* Path A reads sense0 and path B the 50% tap.
ven    en_src  0 pwl(0 0 {t_en}  0 {t_en + t_edge}  {vddl})
vsel   sel_src 0 pwl(0 0 {t_sel} 0 {t_sel + t_edge} {vddl})
ren    en_src  en_in   1k
rsel   sel_src sel_in  1k
rselb  sel_src selb_in 1k
xben   en    en_in   vddl vss sg13g2_buf_1
xbsel  sel0  sel_in  vddl vss sg13g2_buf_1
xbselb selb6 selb_in vddl vss sg13g2_buf_1

* ---------------------------------------------------------------- macro
* The other selects are tied low, as by a tie cell.
xdut sense0 sense1 sense2 sense3 sense4 t0 t1 t2 t3
+ sel0 vss vss vss vss vss vss vss
+ vss vss vss vss vss vss selb6 vss vss en pad pad_b
+ vddl vdd vss goats_analog

* pad metal only
cpad   pad   0 0.3p
cpad_b pad_b 0 0.3p

* ---------------------------------------------------------------- run
* KLU solves this many-device matrix faster than the default solver.
.option klu
.control
save i(vvdd)
tran 1n 10u 0 50n
meas tran supply_current avg i(vvdd) from=8u to=10u
let iq_ma = 1000 * abs(supply_current)
echo "iq_ma = $&iq_ma"
.endc
.end
