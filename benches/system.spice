GOATS whole circuit: wake, eight reads and the 10% to 90% tap step
* ---------------------------------------------------------------------------
* system.spice  whole circuit with the controller in d_cosim
* ---------------------------------------------------------------------------
.include netlist/goats_analog.spice
.include benches/receiver_mirror.spice

* ---------------------------------------------------------------- sequence
* Clock edges fall on whole 100 ns steps, inputs change halfway between.
.param t_reset  = 2.25u
.param t_wake   = 2.35u
.param t_first  = 2.6u
.param t_slot   = 1.2u
.param t_w1     = 7.0u
.param t_w2     = {t_w1 + t_slot}
.param t_w3     = {t_w2 + t_slot}
.param t_w4     = {t_w3 + t_slot}
.param t_w6     = {t_w4 + t_slot}
.param t_w5     = {t_w6 + t_slot}
.param t_w7     = {t_w5 + t_slot}
.param t_setup  = 50n
.param t_edge   = 1n

* ---------------------------------------------------------------- supplies
vvss  vss  0 0
vvddl vddl 0 pwl(0 0 1u {vddl})
vvdd  vdd  0 pwl(0 0 1u 0 2u {vdd})

* ---------------------------------------------------------------- sensed nodes
* Fractions of VDD away from the taps and 0.1 VDD apart, so a swapped channel shows.
esrc0 src0 0 vdd 0 0.2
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
* The receiver's own PMOS mirror on VDD feeds 5, 20, 50 and 100 uA into
* t0 to t3 while path A reads. Its reference starts once VDD is up.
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
+ {t_w6 - t_setup} 0 {t_w6 - t_setup + t_edge} {vddl} {t_w6 + t_setup} {vddl} {t_w6 + t_setup + t_edge} 0
+ {t_w5 - t_setup} 0 {t_w5 - t_setup + t_edge} {vddl} {t_w5 + t_setup} {vddl} {t_w5 + t_setup + t_edge} 0
+ {t_w7 - t_setup} 0 {t_w7 - t_setup + t_edge} {vddl} {t_w7 + t_setup} {vddl} {t_w7 + t_setup + t_edge} 0)

* register A throughout
vsa    a_src   0 0

* test register data, channels 0 1 2 3 4 6 5 7 with the connect bit
vd3    d3_src  0 pwl(0 0 {t_first - t_setup} 0 {t_first - t_setup + t_edge} {vddl})
vd2    d2_src  0 pwl(0 0 {t_w4 - t_setup} 0 {t_w4 - t_setup + t_edge} {vddl})
vd1    d1_src  0 pwl(0 0
+ {t_w2 - t_setup} 0 {t_w2 - t_setup + t_edge} {vddl}
+ {t_w4 - t_setup} {vddl} {t_w4 - t_setup + t_edge} 0
+ {t_w6 - t_setup} 0 {t_w6 - t_setup + t_edge} {vddl}
+ {t_w5 - t_setup} {vddl} {t_w5 - t_setup + t_edge} 0
+ {t_w7 - t_setup} 0 {t_w7 - t_setup + t_edge} {vddl})
vd0    d0_src  0 pwl(0 0
+ {t_w1 - t_setup} 0 {t_w1 - t_setup + t_edge} {vddl}
+ {t_w2 - t_setup} {vddl} {t_w2 - t_setup + t_edge} 0
+ {t_w3 - t_setup} 0 {t_w3 - t_setup + t_edge} {vddl}
+ {t_w4 - t_setup} {vddl} {t_w4 - t_setup + t_edge} 0
+ {t_w5 - t_setup} 0 {t_w5 - t_setup + t_edge} {vddl})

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
aread [q3_l q2_l q1_l q0_l] [q3_c q2_c q1_c q0_c] toanalog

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
save v(pad) v(clk) v(vddl) v(vdd) v(sense0) v(sense1) v(sense2) v(sense3) v(sense4)
+ v(xdut.tap10) v(xdut.tap50) v(xdut.tap90) v(q3_c) v(q2_c) v(q1_c) v(q0_c)
tran 1n 15.4u 0 20n

* read ends, 10 ns before each next write (t_w1 and t_slot above)
let t_w1   = 7.0u
let t_slot = 1.2u
let end_ch0 = t_w1 - 10n
let end_ch1 = end_ch0 + t_slot
let end_ch2 = end_ch1 + t_slot
let end_ch3 = end_ch2 + t_slot
let end_ch4 = end_ch3 + t_slot
let end_ch6 = end_ch4 + t_slot
let end_ch5 = end_ch6 + t_slot
let end_ch7 = end_ch5 + t_slot

meas tran pad0 find v(pad) at=$&end_ch0
meas tran pad1 find v(pad) at=$&end_ch1
meas tran pad2 find v(pad) at=$&end_ch2
meas tran pad3 find v(pad) at=$&end_ch3
meas tran pad4 find v(pad) at=$&end_ch4
meas tran pad5 find v(pad) at=$&end_ch5
meas tran pad6 find v(pad) at=$&end_ch6
meas tran pad7 find v(pad) at=$&end_ch7
meas tran node0 find v(sense0) at=$&end_ch0
meas tran node1 find v(sense1) at=$&end_ch1
meas tran node2 find v(sense2) at=$&end_ch2
meas tran node3 find v(sense3) at=$&end_ch3
meas tran node4 find v(sense4) at=$&end_ch4
meas tran node5 find v(xdut.tap10) at=$&end_ch5
meas tran node6 find v(xdut.tap50) at=$&end_ch6
meas tran node7 find v(xdut.tap90) at=$&end_ch7
meas tran supply find v(vdd) at=$&end_ch7

let errors = vector(8)
let errors[0] = abs(pad0 - node0)
let errors[1] = abs(pad1 - node1)
let errors[2] = abs(pad2 - node2)
let errors[3] = abs(pad3 - node3)
let errors[4] = abs(pad4 - node4)
let errors[5] = abs(pad5 - node5)
let errors[6] = abs(pad6 - node6)
let errors[7] = abs(pad7 - node7)
let read_error_mv = 1000 * vecmax(errors)

* test register read back at the end of each read, channel code plus 8
let register = 8 * (v(q3_c) gt 0.5 * v(vddl)) + 4 * (v(q2_c) gt 0.5 * v(vddl))
+ + 2 * (v(q1_c) gt 0.5 * v(vddl)) + (v(q0_c) gt 0.5 * v(vddl))
meas tran code0 find register at=$&end_ch0
meas tran code1 find register at=$&end_ch1
meas tran code2 find register at=$&end_ch2
meas tran code3 find register at=$&end_ch3
meas tran code4 find register at=$&end_ch4
meas tran code5 find register at=$&end_ch5
meas tran code6 find register at=$&end_ch6
meas tran code7 find register at=$&end_ch7
let readback_errors = (code0 ne 8) + (code1 ne 9) + (code2 ne 10) + (code3 ne 11)
+ + (code4 ne 12) + (code5 ne 13) + (code6 ne 14) + (code7 ne 15)
let ratio_error_10_pct = 100 * (pad5 / supply - 0.10)
let ratio_error_50_pct = 100 * (pad6 / supply - 0.50)
let ratio_error_90_pct = 100 * (pad7 / supply - 0.90)

* tap step, timed from the write's clock edge at the controller
let clock_share = v(clk) / vecmax(v(vddl))
let search = end_ch5 - 40n
meas tran select_edge when clock_share=0.5 rise=1 from=$&search
let band = 0.001 * abs(pad7 - pad5)
let outside = abs(v(pad) - pad7) / band
meas tran settled when outside=1 fall=last from=$&search
let settle_ns = 1e9 * (settled - select_edge)

echo "read_error_mv = $&read_error_mv"
echo "ratio_error_10_pct = $&ratio_error_10_pct"
echo "ratio_error_50_pct = $&ratio_error_50_pct"
echo "ratio_error_90_pct = $&ratio_error_90_pct"
echo "settle_ns = $&settle_ns"
echo "readback_errors = $&readback_errors"
.endc
.end
