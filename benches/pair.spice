GOATS second pad: each receiver current as pad B less pad A, then pad B alone
* ---------------------------------------------------------------------------
* pair.spice  whole circuit, both paths, controller in d_cosim
* ---------------------------------------------------------------------------
.include netlist/goats_analog.spice
.include benches/receiver_mirror.spice

* ---------------------------------------------------------------- sequence
* Clock edges fall on whole 100 ns steps, inputs change halfway between.
* Register A takes sense0 during wake, then register B takes t0 to t3 in
* turn, releases, and reads ret and the three taps on pad B alone.
.param t_reset  = 2.25u
.param t_wake   = 2.35u
.param t_first  = 2.6u
.param t_slot   = 1.2u
.param t_w1     = 7.0u
.param t_w2     = {t_w1 + t_slot}
.param t_w3     = {t_w2 + t_slot}
.param t_w4     = {t_w3 + t_slot}
.param t_w5     = {t_w4 + t_slot}
.param t_w6     = {t_w5 + t_slot}
.param t_w7     = {t_w6 + t_slot}
.param t_w8     = {t_w7 + t_slot}
.param t_w9     = {t_w8 + t_slot}
.param t_setup  = 50n
.param t_edge   = 1n

* ---------------------------------------------------------------- supplies
vvss  vss  0 0
vvddl vddl 0 pwl(0 0 1u {vddl})
vvdd  vdd  0 pwl(0 0 1u 0 2u {vdd})

* ---------------------------------------------------------------- sensed nodes
* Pad A starts on sense0 at 90% of VDD, so pair entry is its longest step.
esrc0 src0 0 vdd 0 0.9
esrc1 src1 0 vdd 0 0.3
esrc2 src2 0 vdd 0 0.4
esrc3 src3 0 vdd 0 0.6
esrc4 src4 0 vdd 0 0.7
rsrc0 src0 sense0 1k
rsrc1 src1 sense1 1k
rsrc2 src2 sense2 1k
rsrc3 src3 sense3 1k
rsrc4 src4 sense4 1k

* ---------------------------------------------------------------- receiver bias currents
* The receiver's own PMOS mirror on VDD feeds 5, 20, 50 and 100 uA, unequal
* so that a crossed channel shows. Its reference starts once VDD is up.
irx    rx_gate 0       pwl(0 0 2u 0 2.5u 5u)
xrx    rx_gate t0 t1 t2 t3 vdd receiver_mirror

* ---------------------------------------------------------------- controller inputs
vclk   clk_src 0 pulse(0 {vddl} 0 {t_edge} {t_edge} {50n - t_edge} 100n)
vrst   rst_src 0 pwl(0 0 {t_reset} 0 {t_reset + t_edge} {vddl})
vpd    pd_src  0 pwl(0 {vddl} {t_wake} {vddl} {t_wake + t_edge} 0)
vwe    we_src  0 pwl(0 0
+ {t_first - t_setup} 0 {t_first - t_setup + t_edge} {vddl} {t_first + t_setup} {vddl} {t_first + t_setup + t_edge} 0
+ {t_w1 - t_setup} 0 {t_w1 - t_setup + t_edge} {vddl} {t_w1 + t_setup} {vddl} {t_w1 + t_setup + t_edge} 0
+ {t_w2 - t_setup} 0 {t_w2 - t_setup + t_edge} {vddl} {t_w2 + t_setup} {vddl} {t_w2 + t_setup + t_edge} 0
+ {t_w3 - t_setup} 0 {t_w3 - t_setup + t_edge} {vddl} {t_w3 + t_setup} {vddl} {t_w3 + t_setup + t_edge} 0
+ {t_w4 - t_setup} 0 {t_w4 - t_setup + t_edge} {vddl} {t_w4 + t_setup} {vddl} {t_w4 + t_setup + t_edge} 0
+ {t_w5 - t_setup} 0 {t_w5 - t_setup + t_edge} {vddl} {t_w5 + t_setup} {vddl} {t_w5 + t_setup + t_edge} 0
+ {t_w6 - t_setup} 0 {t_w6 - t_setup + t_edge} {vddl} {t_w6 + t_setup} {vddl} {t_w6 + t_setup + t_edge} 0
+ {t_w7 - t_setup} 0 {t_w7 - t_setup + t_edge} {vddl} {t_w7 + t_setup} {vddl} {t_w7 + t_setup + t_edge} 0
+ {t_w8 - t_setup} 0 {t_w8 - t_setup + t_edge} {vddl} {t_w8 + t_setup} {vddl} {t_w8 + t_setup + t_edge} 0
+ {t_w9 - t_setup} 0 {t_w9 - t_setup + t_edge} {vddl} {t_w9 + t_setup} {vddl} {t_w9 + t_setup + t_edge} 0)

* register select, A for the first write and B for every later one
vsa    a_src   0 pwl(0 0 {t_w1 - t_setup} 0 {t_w1 - t_setup + t_edge} {vddl})

* register data, 1000 for A, then 1000 1001 1010 1011 0000 1100 1101 1110 1111 for B
vd3    d3_src  0 pwl(0 0
+ {t_first - t_setup} 0 {t_first - t_setup + t_edge} {vddl}
+ {t_w5 - t_setup} {vddl} {t_w5 - t_setup + t_edge} 0
+ {t_w6 - t_setup} 0 {t_w6 - t_setup + t_edge} {vddl})
vd2    d2_src  0 pwl(0 0 {t_w6 - t_setup} 0 {t_w6 - t_setup + t_edge} {vddl})
vd1    d1_src  0 pwl(0 0
+ {t_w3 - t_setup} 0 {t_w3 - t_setup + t_edge} {vddl}
+ {t_w5 - t_setup} {vddl} {t_w5 - t_setup + t_edge} 0
+ {t_w8 - t_setup} 0 {t_w8 - t_setup + t_edge} {vddl})
vd0    d0_src  0 pwl(0 0
+ {t_w2 - t_setup} 0 {t_w2 - t_setup + t_edge} {vddl}
+ {t_w3 - t_setup} {vddl} {t_w3 - t_setup + t_edge} 0
+ {t_w4 - t_setup} 0 {t_w4 - t_setup + t_edge} {vddl}
+ {t_w5 - t_setup} {vddl} {t_w5 - t_setup + t_edge} 0
+ {t_w7 - t_setup} 0 {t_w7 - t_setup + t_edge} {vddl}
+ {t_w8 - t_setup} {vddl} {t_w8 - t_setup + t_edge} 0
+ {t_w9 - t_setup} 0 {t_w9 - t_setup + t_edge} {vddl})

* 1 kOhm source impedance into the controller's bridges
* The controller is a digital model, so a stdcell buffer here would load
* nothing of the macro, and on the clock it would set most of the time steps.
rclk   clk_src clk  1k
rrst   rst_src rst  1k
rpd    pd_src  pd   1k
rwe    we_src  we   1k
rsa    a_src   sa   1k
rd3    d3_src  d3   1k
rd2    d2_src  d2   1k
rd1    d1_src  d1   1k
rd0    d0_src  d0   1k

* ---------------------------------------------------------------- controller
* The bridge thresholds are equal on purpose. Between two thresholds the bridge
* gives an unknown, and Icarus takes 0 to x and x to 1 as two rising clock edges.
* The d_cosim delay stands for the flip-flops' clock-to-output time.
.model tologic   adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=10p fall_delay=10p
.model toanalog  dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p
.model goats_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/goats_ctrl.vvp"] delay=300p

abin  [clk rst pd we sa d3 d2 d1 d0] [clk_l rst_l pd_l we_l sa_l d3_l d2_l d1_l d0_l] tologic
actrl [clk_l rst_l pd_l we_l sa_l d3_l d2_l d1_l d0_l]
+     [sel7_l sel6_l sel5_l sel4_l sel3_l sel2_l sel1_l sel0_l
+      selb7_l selb6_l selb5_l selb4_l selb3_l selb2_l selb1_l selb0_l ret_l en_l ready_l
+      q3_l q2_l q1_l q0_l qb3_l qb2_l qb1_l qb0_l]
+     goats_ctrl_model
about [sel7_l sel6_l sel5_l sel4_l sel3_l sel2_l sel1_l sel0_l
+      selb7_l selb6_l selb5_l selb4_l selb3_l selb2_l selb1_l selb0_l ret_l en_l]
+     [sel7_c sel6_c sel5_c sel4_c sel3_c sel2_c sel1_c sel0_c
+      selb7_c selb6_c selb5_c selb4_c selb3_c selb2_c selb1_c selb0_c ret_c en_c] toanalog
aread [qb3_l qb2_l qb1_l qb0_l] [qb3_c qb2_c qb1_c qb0_c] toanalog

* select and enable drivers
xbsel0  sel0    sel0_c  vddl vss sg13g2_buf_1
xbsel1  sel1    sel1_c  vddl vss sg13g2_buf_1
xbsel2  sel2    sel2_c  vddl vss sg13g2_buf_1
xbsel3  sel3    sel3_c  vddl vss sg13g2_buf_1
xbsel4  sel4    sel4_c  vddl vss sg13g2_buf_1
xbsel5  sel5    sel5_c  vddl vss sg13g2_buf_1
xbsel6  sel6    sel6_c  vddl vss sg13g2_buf_1
xbsel7  sel7    sel7_c  vddl vss sg13g2_buf_1
xbselb0 selb0   selb0_c vddl vss sg13g2_buf_1
xbselb1 selb1   selb1_c vddl vss sg13g2_buf_1
xbselb2 selb2   selb2_c vddl vss sg13g2_buf_1
xbselb3 selb3   selb3_c vddl vss sg13g2_buf_1
xbselb4 selb4   selb4_c vddl vss sg13g2_buf_1
xbselb5 selb5   selb5_c vddl vss sg13g2_buf_1
xbselb6 selb6   selb6_c vddl vss sg13g2_buf_1
xbselb7 selb7   selb7_c vddl vss sg13g2_buf_1
xbret   sel_ret ret_c   vddl vss sg13g2_buf_1
xben    en      en_c    vddl vss sg13g2_buf_1

* ---------------------------------------------------------------- macro and pads
xdut sense0 sense1 sense2 sense3 sense4 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 sel_ret en pad pad_b
+ vddl vdd vss goats_analog

* The kit's bondpad model is empty, so the pad metal is an estimate.
cpad    pad   0 0.3p
cload   pad   0 10p
rload   pad   0 1k
cpad_b  pad_b 0 0.3p
cload_b pad_b 0 10p
rload_b pad_b 0 1k

* ---------------------------------------------------------------- run
* KLU solves this many-device matrix faster than the default solver. Steps
* are bounded by their error estimate, and by 20 ns between clock edges.
.option klu
.control
save v(pad) v(pad_b) v(clk) v(vddl) v(sense0) v(t0) v(t1) v(t2) v(t3)
+ v(xdut.ret) v(xdut.tap10) v(xdut.tap50) v(xdut.tap90) v(qb3_c) v(qb2_c) v(qb1_c) v(qb0_c)
tran 1n 17.8u 0 20n

* curves for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata pair.txt v(pad) v(pad_b) v(xdut.ret) v(t0) v(t1) v(t2) v(t3) v(clk)

* read ends, 10 ns before each next write (t_w1 and t_slot above)
let t_w1   = 7.0u
let t_slot = 1.2u
let end_1 = t_w1 + t_slot - 10n
let end_2 = end_1 + t_slot
let end_3 = end_2 + t_slot
let end_4 = end_3 + t_slot
let end_5 = end_4 + t_slot
let end_6 = end_5 + t_slot
let end_7 = end_6 + t_slot
let end_8 = end_7 + t_slot
let end_9 = end_8 + t_slot

* pair reads, t0 to t3 on pad B with ret on pad A
meas tran pa1 find v(pad)   at=$&end_1
meas tran pb1 find v(pad_b) at=$&end_1
meas tran tk1 find v(t0)    at=$&end_1
meas tran rt1 find v(xdut.ret) at=$&end_1
meas tran pa2 find v(pad)   at=$&end_2
meas tran pb2 find v(pad_b) at=$&end_2
meas tran tk2 find v(t1)    at=$&end_2
meas tran rt2 find v(xdut.ret) at=$&end_2
meas tran pa3 find v(pad)   at=$&end_3
meas tran pb3 find v(pad_b) at=$&end_3
meas tran tk3 find v(t2)    at=$&end_3
meas tran rt3 find v(xdut.ret) at=$&end_3
meas tran pa4 find v(pad)   at=$&end_4
meas tran pb4 find v(pad_b) at=$&end_4
meas tran tk4 find v(t3)    at=$&end_4
meas tran rt4 find v(xdut.ret) at=$&end_4

* release, pad A back on sense0
meas tran pa5 find v(pad)    at=$&end_5
meas tran sn5 find v(sense0) at=$&end_5

* pad B alone on ret and the taps
meas tran pb6 find v(pad_b)      at=$&end_6
meas tran nd6 find v(xdut.ret)   at=$&end_6
meas tran pb7 find v(pad_b)      at=$&end_7
meas tran nd7 find v(xdut.tap10) at=$&end_7
meas tran pb8 find v(pad_b)      at=$&end_8
meas tran nd8 find v(xdut.tap50) at=$&end_8
meas tran pb9 find v(pad_b)      at=$&end_9
meas tran nd9 find v(xdut.tap90) at=$&end_9

let errors = vector(8)
let errors[0] = abs((pb1 - pa1) - (tk1 - rt1))
let errors[1] = abs((pb2 - pa2) - (tk2 - rt2))
let errors[2] = abs((pb3 - pa3) - (tk3 - rt3))
let errors[3] = abs((pb4 - pa4) - (tk4 - rt4))
let errors[4] = abs(pb6 - nd6)
let errors[5] = abs(pb7 - nd7)
let errors[6] = abs(pb8 - nd8)
let errors[7] = abs(pb9 - nd9)
let pair_error_mv   = 1000 * vecmax(errors)
let return_error_mv = 1000 * abs(pa5 - sn5)

* register B read back at the end of each of its reads
let register = 8 * (v(qb3_c) gt 0.5 * v(vddl)) + 4 * (v(qb2_c) gt 0.5 * v(vddl))
+ + 2 * (v(qb1_c) gt 0.5 * v(vddl)) + (v(qb0_c) gt 0.5 * v(vddl))
meas tran code1 find register at=$&end_1
meas tran code2 find register at=$&end_2
meas tran code3 find register at=$&end_3
meas tran code4 find register at=$&end_4
meas tran code5 find register at=$&end_5
meas tran code6 find register at=$&end_6
meas tran code7 find register at=$&end_7
meas tran code8 find register at=$&end_8
meas tran code9 find register at=$&end_9
let readback_errors = (code1 ne 8) + (code2 ne 9) + (code3 ne 10) + (code4 ne 11) + (code5 ne 0)
+ + (code6 ne 12) + (code7 ne 13) + (code8 ne 14) + (code9 ne 15)

* pair entry, timed from the write's clock edge at the controller
* Each pad is held to 0.1% of its own final value, which for pad A on ret is
* a far narrower band than 0.1% of its step from 90% of VDD.
let clock_share = v(clk) / vecmax(v(vddl))
let search = t_w1 - 40n
meas tran select_edge when clock_share=0.5 rise=1 from=$&search
let outside_a = abs(v(pad) - pa1) / (0.001 * abs(pa1))
let outside_b = abs(v(pad_b) - pb1) / (0.001 * abs(pb1))
meas tran settled_a when outside_a=1 fall=last from=$&search to=$&end_1
meas tran settled_b when outside_b=1 fall=last from=$&search to=$&end_1
let settle_ns = 1e9 * (max(settled_a, settled_b) - select_edge)

echo "pair_error_mv = $&pair_error_mv"
echo "return_error_mv = $&return_error_mv"
echo "readback_errors = $&readback_errors"
echo "settle_ns = $&settle_ns"
.endc
.end
