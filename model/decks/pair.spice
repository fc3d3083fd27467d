GOATS model bench: pair entry, sense0 to ret on pad A and tap90 to t0 on pad B
* ---------------------------------------------------------------------------
* pair.spice  whole macro, pair entry from the select clock edge
* ---------------------------------------------------------------------------
* The selects are timed as in the tap deck. Pad A leaves sense0 at 90% of VDD
* for ret through TG 8, and pad B leaves the 90% tap for t0, so each pad
* makes its longest step of the pair bench's first read. An idle bus B
* floats, so pad B starts on the tap to give the step a known start.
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

* receiver bias currents, as in the pair bench
* The first read, 5 uA on t0, is the pair's longest: ret is the same for
* every read, and t0 sits lowest, so pad B's step is the largest and its
* band the narrowest.
irx0 vdd t0 5u
irx1 vdd t1 20u
irx2 vdd t2 50u
irx3 vdd t3 100u

* clock, for the edge the step is timed from
vclk  clk_src 0 pulse(0 {vddl} 0 {t_edge} {t_edge} {50n - t_edge} 100n)
rclk  clk_src clk_in 1k
xbclk clk clk_in vddl vss sg13g2_buf_1

* selects and enable, 100 ps edges
* sense0 and the 90% tap fall at the write, ret on bus A and t0 on bus B rise
* two cycles later, and ret falls one read later to time TG 8's turn-off.
vsel0  sel0_c  0 pwl(0 {vddl} {t_select} {vddl} {t_select + 100p} 0)
vselb7 selb7_c 0 pwl(0 {vddl} {t_select} {vddl} {t_select + 100p} 0)
vselb0 selb0_c 0 pwl(0 0 {t_select + t_gap} 0 {t_select + t_gap + 100p} {vddl})
vret   ret_c   0 pwl(0 0 {t_select + t_gap} 0 {t_select + t_gap + 100p} {vddl}
+                     {t_write + t_slot} {vddl} {t_write + t_slot + 100p} 0)
ven    en_c    0 {vddl}
vlow   low_c   0 0
xbsel0  sel0    sel0_c  vddl vss sg13g2_buf_1
xbsel1  sel1    low_c   vddl vss sg13g2_buf_1
xbsel2  sel2    low_c   vddl vss sg13g2_buf_1
xbsel3  sel3    low_c   vddl vss sg13g2_buf_1
xbsel4  sel4    low_c   vddl vss sg13g2_buf_1
xbsel5  sel5    low_c   vddl vss sg13g2_buf_1
xbsel6  sel6    low_c   vddl vss sg13g2_buf_1
xbsel7  sel7    low_c   vddl vss sg13g2_buf_1
xbselb0 selb0   selb0_c vddl vss sg13g2_buf_1
xbselb1 selb1   low_c   vddl vss sg13g2_buf_1
xbselb2 selb2   low_c   vddl vss sg13g2_buf_1
xbselb3 selb3   low_c   vddl vss sg13g2_buf_1
xbselb4 selb4   low_c   vddl vss sg13g2_buf_1
xbselb5 selb5   low_c   vddl vss sg13g2_buf_1
xbselb6 selb6   low_c   vddl vss sg13g2_buf_1
xbselb7 selb7   selb7_c vddl vss sg13g2_buf_1
xbret   sel_ret ret_c   vddl vss sg13g2_buf_1
xben    en      en_c    vddl vss sg13g2_buf_1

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
save v(clk) v(selb7_c) v(selb0_c) v(ret_c) v(xdut.on_b7) v(xdut.on_b0) v(xdut.on_ret)
+ v(pad) v(pad_b) v(t0) v(t1) v(t2) v(t3) v(xdut.ret) v(xdut.tap90)
tran 1n 1.66u 0 1n
wrdata pair.txt v(clk) v(selb7_c) v(selb0_c) v(ret_c) v(xdut.on_b7) v(xdut.on_b0) v(xdut.on_ret)
+ v(pad) v(pad_b) v(t0) v(t1) v(t2) v(t3) v(xdut.ret) v(xdut.tap90)
.endc
.end
