GOATS model bench: 10% to 90% tap step from the select clock edge
* ---------------------------------------------------------------------------
* tap.spice  whole macro, channel 5 to channel 7 with break-before-make
* ---------------------------------------------------------------------------
* The selects are timed as the controller in d_cosim drives them in the
* system bench: 10 ps of input bridge, 300 ps of flip-flop and a 100 ps
* bridge edge after the buffered clock crosses VDDL/2.
.include netlist/goats_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_write  = 400n
.param t_select = {t_write + 0.85n}
.param t_gap    = 200n
.param t_slot   = 1.2u
.param t_edge   = 1n

* supplies
vvss  vss  0 0
vvdd  vdd  0 {vdd}
vvddl vddl 0 {vddl}

* sensed nodes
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

* clock, for the edge the step is timed from
vclk  clk_src 0 pulse(0 {vddl} 0 {t_edge} {t_edge} {50n - t_edge} 100n)
rclk  clk_src clk_in 1k
xbclk clk clk_in vddl vss sg13g2_buf_1

* selects and enable from the controller's outputs, 100 ps edges
vsel5 sel5_c 0 pwl(0 {vddl} {t_select} {vddl} {t_select + 100p} 0)
vsel7 sel7_c 0 pwl(0 0 {t_select + t_gap} 0 {t_select + t_gap + 100p} {vddl})
ven   en_c   0 {vddl}
vlow  low_c  0 0
xbsel0 sel0 low_c  vddl vss sg13g2_buf_1
xbsel1 sel1 low_c  vddl vss sg13g2_buf_1
xbsel2 sel2 low_c  vddl vss sg13g2_buf_1
xbsel3 sel3 low_c  vddl vss sg13g2_buf_1
xbsel4 sel4 low_c  vddl vss sg13g2_buf_1
xbsel5 sel5 sel5_c vddl vss sg13g2_buf_1
xbsel6 sel6 low_c  vddl vss sg13g2_buf_1
xbsel7 sel7 sel7_c vddl vss sg13g2_buf_1
xben   en   en_c   vddl vss sg13g2_buf_1

* path B idle, receiver off
rt0     t0      0 1k
rt1     t1      0 1k
rt2     t2      0 1k
rt3     t3      0 1k
xbselb0 selb0   low_c vddl vss sg13g2_buf_1
xbselb1 selb1   low_c vddl vss sg13g2_buf_1
xbselb2 selb2   low_c vddl vss sg13g2_buf_1
xbselb3 selb3   low_c vddl vss sg13g2_buf_1
xbselb4 selb4   low_c vddl vss sg13g2_buf_1
xbselb5 selb5   low_c vddl vss sg13g2_buf_1
xbselb6 selb6   low_c vddl vss sg13g2_buf_1
xbselb7 selb7   low_c vddl vss sg13g2_buf_1
xbret   sel_ret low_c vddl vss sg13g2_buf_1

* macro and pads
xdut sense0 sense1 sense2 sense3 sense4 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 sel_ret en pad pad_b
+ vddl vdd vss goats_analog
cpad    pad   0 0.3p
cload   pad   0 10p
rload   pad   0 1k
cpad_b  pad_b 0 0.3p
cload_b pad_b 0 10p
rload_b pad_b 0 1k

.control
save v(pad) v(clk) v(sel5_c) v(sel7_c) v(xdut.on5) v(xdut.on7) v(xdut.bus)
+ v(xdut.tap10) v(xdut.tap90)
tran 1n 1.6u 0 1n
wrdata tap.txt v(clk) v(sel5_c) v(sel7_c) v(xdut.on5) v(xdut.on7) v(xdut.bus) v(pad)
+ v(xdut.tap10) v(xdut.tap90)
.endc
.end
