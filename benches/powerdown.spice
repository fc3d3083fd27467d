GOATS power-down supply current with the pad held
* ---------------------------------------------------------------------------
* powerdown.spice  VDD current in power-down, pad driven
* ---------------------------------------------------------------------------
.include netlist/goats_analog.spice
.include benches/receiver_mirror.spice
.param pad_frac = 0.5
.param t_edge   = 1n
.param t_en     = 2.5u
.param t_sel    = 3u
.param t_pd     = 5u

* ---------------------------------------------------------------- supplies
* Each macro has its own VDD source, so each current is read alone.
vvss   vss    0 0
vvddl  vddl   0 pwl(0 0 1u {vddl})
vvdd_a vdd_a  0 pwl(0 0 1u 0 2u {vdd})
vvdd_b vdd_b  0 pwl(0 0 1u 0 2u {vdd})

* ---------------------------------------------------------------- sensed nodes
* Sense nodes spread from rail to rail, so every off gate and the floating
* bus see a different level. Both macros share them.
elevel0 level0 0 vdd_a 0 0.5
elevel1 level1 0 vdd_a 0 0
elevel2 level2 0 vdd_a 0 0.25
elevel3 level3 0 vdd_a 0 0.75
elevel4 level4 0 vdd_a 0 1
rsrc0   level0 sense0 1k
rsrc1   level1 sense1 1k
rsrc2   level2 sense2 1k
rsrc3   level3 sense3 1k
rsrc4   level4 sense4 1k

* ---------------------------------------------------------------- receiver bias currents
* The receiver may keep running through the macro's power-down. Its mirrors
* feed 5, 20, 50 and 100 uA into each macro from a supply of their own.
vvdd_rx vdd_rx  0       pwl(0 0 1u 0 2u {vdd})
irx_a   rx_gate_a 0     pwl(0 0 2u 0 2.5u 5u)
irx_b   rx_gate_b 0     pwl(0 0 2u 0 2.5u 5u)
xrx_a   rx_gate_a t0_a t1_a t2_a t3_a vdd_rx receiver_mirror
xrx_b   rx_gate_b t0_b t1_b t2_b t3_b vdd_rx receiver_mirror

* ---------------------------------------------------------------- logic inputs
* Macro a is never enabled. Macro b reads channel 0 on path A and the 50%
* tap on path B first, then enters power-down as the controller leaves it,
* selects a cycle before en.
vlow    low_src  0 0
ven     en_src   0 pwl(0 0 {t_en} 0 {t_en + t_edge} {vddl} {t_pd + 100n} {vddl} {t_pd + 100n + t_edge} 0)
vsel    sel_src  0 pwl(0 0 {t_sel} 0 {t_sel + t_edge} {vddl} {t_pd} {vddl} {t_pd + t_edge} 0)
rlow    low_src  low_in  1k
ren     en_src   en_in   1k
rsel    sel_src  sel_in  1k
rselb   sel_src  selb_in 1k
xblow   low      low_in  vddl vss sg13g2_buf_1
xben    en_b     en_in   vddl vss sg13g2_buf_1
xbsel   sel_b    sel_in  vddl vss sg13g2_buf_1
xbselb  selb_b   selb_in vddl vss sg13g2_buf_1

* ---------------------------------------------------------------- macros
xdut_a sense0 sense1 sense2 sense3 sense4 t0_a t1_a t2_a t3_a
+ low low low low low low low low
+ low low low low low low low low low low pad_a padb_a
+ vddl vdd_a vss goats_analog
xdut_b sense0 sense1 sense2 sense3 sense4 t0_b t1_b t2_b t3_b
+ sel_b low low low low low low low
+ low low low low low low selb_b low low en_b pad_b padb_b
+ vddl vdd_b vss goats_analog

* ---------------------------------------------------------------- pads
* A tester or another macro on the line holds each pad through 1 kOhm,
* pad B of each macro at the same level as its pad A.
epad     pad_level 0 vdd_a 0 {pad_frac}
rpad_a   pad_level pad_a  1k
rpad_b   pad_level pad_b  1k
rpadb_a  pad_level padb_a 1k
rpadb_b  pad_level padb_b 1k
cpad_a   pad_a     0      0.3p
cpad_b   pad_b     0      0.3p
cpadb_a  padb_a    0      0.3p
cpadb_b  padb_b    0      0.3p
cline_a  pad_a     0      10p
cline_b  pad_b     0      10p
clineb_a padb_a    0      10p
clineb_b padb_b    0      10p

* ---------------------------------------------------------------- run
* KLU solves this many-device matrix faster than the default solver.
.option klu
.control
save i(vvdd_a) i(vvdd_b) v(pad_b) v(padb_b) v(en_b)
tran 2n 10u 0 50n
meas tran supply_a avg i(vvdd_a) from=8u to=10u
meas tran supply_b avg i(vvdd_b) from=8u to=10u
let idd_never_ua = 1e6 * abs(supply_a)
let idd_after_ua = 1e6 * abs(supply_b)
let idd_ua = max(idd_never_ua, idd_after_ua)
echo "idd_never_ua = $&idd_never_ua"
echo "idd_after_ua = $&idd_after_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
