GOATS level shifter and transmission gate
* ---------------------------------------------------------------------------
* shifter.spice  shifter delays, power-up state, gate resistance
* ---------------------------------------------------------------------------

* logic supply first, then VDD, then input steps
vl1   vddl1 0 pwl(0 0 1u {vddl})
vh1   vdd1  0 pwl(0 0 2u 0 3u {vdd})
vin1  src1  0 pwl(0 0 10u 0 10.001u {vddl} 20u {vddl} 20.001u 0)
rin1  src1  in1 1k
xls1  in1 out1 outb1 vddl1 vdd1 0 goats_ls
xtg1  mid1 bus1 out1 outb1 vdd1 0 goats_tg
rmid1 vdd1 mid1 1k
cbus1 bus1 0 0.5p

* VDD first, logic supply 4 us later
vl2   vddl2 0 pwl(0 0 5u 0 6u {vddl})
vh2   vdd2  0 pwl(0 0 1u {vdd})
rin2  in2   0 1k
xls2  in2 out2 outb2 vddl2 vdd2 0 goats_ls
xtg2  mid2 bus2 out2 outb2 vdd2 0 goats_tg
rmid2 vdd2 mid2 1k
cbus2 bus2 0 0.5p

* both supplies together
vl3   vddl3 0 pwl(0 0 1u {vddl})
vh3   vdd3  0 pwl(0 0 1u {vdd})
rin3  in3   0 1k
xls3  in3 out3 outb3 vddl3 vdd3 0 goats_ls
xtg3  mid3 bus3 out3 outb3 vdd3 0 goats_tg
rmid3 vdd3 mid3 1k
cbus3 bus3 0 0.5p

* latch pull-down against pull-up, copies of xn1 and xp1 at mid-rail
vl4   vddl4 0 {vddl}
vh4   vdd4  0 {vdd}
vmd   drain_n 0 {vdd/2}
vmu   drain_p 0 {vdd/2}
xpdn  drain_n vddl4 0 0 sg13_hv_nmos w=4u l=0.6u ng=2
xpup  drain_p 0 vdd4 vdd4 sg13_hv_pmos w=1u l=3u ng=1

* keeper against pull-up as the latch flips, copies of xn1, xp1, xk2 and xp2
* The pulled-down side settles at a level set by xn1 against xp1, and the
* other side flips only while that level lies below the gate voltage at
* which the keeper takes over from xp2.
xfn   fight  vddl4  0    0    sg13_hv_nmos w=4u   l=0.6u ng=2
xfp   fight  0      vdd4 vdd4 sg13_hv_pmos w=1u   l=3u   ng=1
vgate gate_k 0      0
vmk   drain_k 0 {vdd/2}
vmq   drain_q 0 {vdd/2}
xkeep drain_k gate_k 0    0    sg13_hv_nmos w=0.3u l=1u   ng=1
xpull drain_q gate_k vdd4 vdd4 sg13_hv_pmos w=1u   l=3u   ng=1

* on-resistance, one gate held on at the shifter's output levels
vtest  test_a  0 {vdd/2}
vdelta test_b  test_a 10m
xtg5   test_a test_b vdd5 0 vdd5 0 goats_tg
vh5    vdd5  0 {vdd}

.control
op
let pull_ratio = abs(i(vmd))/abs(i(vmu))
let pulldown_ua = abs(i(vmd))*1e6
let pullup_ua = abs(i(vmu))*1e6
echo "pull_ratio = $&pull_ratio"
echo "pulldown_ua = $&pulldown_ua"
echo "pullup_ua = $&pullup_ua"
let fight_v = v(fight)
set fight_level = "$&fight_v"
echo "fight_v = $&fight_v"

let supply_dc = v(vdd5)
set gate_top = "$&supply_dc"
let ron_mid_kohm = 0.01/abs(i(vdelta))*1e-3
echo "ron_mid_kohm = $&ron_mid_kohm"
let low = 0.1*supply_dc
let high = 0.9*supply_dc
let step = 0.02*supply_dc
dc vtest $&low $&high $&step
let ron_max_kohm = vecmax(0.01/abs(i(vdelta)))*1e-3
echo "ron_max_kohm = $&ron_max_kohm"

dc vgate 0 $gate_top 0.005
let balance = abs(i(vmq)) - abs(i(vmk))
meas dc handover when balance=0 fall=1
let keeper_trip_v = handover
let flip_margin_v = keeper_trip_v - $fight_level
echo "keeper_trip_v = $&keeper_trip_v"
echo "flip_margin_v = $&flip_margin_v"

tran 0.1n 25u 0 1n
let supply = v(vdd1)[length(v(vdd1))-1]
let half = supply/2
meas tran t_rise when v(out1)=$&half rise=1 from=9u
meas tran t_fall when v(out1)=$&half fall=1 from=19u
let tplh_ns = (t_rise - 10.0005u)*1e9
let tphl_ns = (t_fall - 20.0005u)*1e9
meas tran out1_pre max v(out1) from=1u to=9.9u
meas tran out2_pre max v(out2) from=0.5u to=25u
meas tran out3_pre max v(out3) from=0.5u to=25u
let powerup_out_v = max(max(out1_pre, out2_pre), out3_pre)
meas tran outb2_low min v(outb2) from=1.5u to=5u
let powerup_outb_drop_v = supply - outb2_low
meas tran out1_on min v(out1) from=15u to=19.9u
let out_high_v = out1_on
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "powerup_out_v = $&powerup_out_v"
echo "powerup_outb_drop_v = $&powerup_outb_drop_v"
echo "out_high_v = $&out_high_v"
.endc
.end
