* ---------------------------------------------------------------------------
* goats_analog  whole analog macro with estimated wire loads
* ---------------------------------------------------------------------------
.include netlist/goats_buffer.spice

.subckt goats_analog sense0 sense1 sense2 sense3 sense4 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 sel_ret en pad pad_b vddl vdd vss

* enable
xls_en  en   en_h  enb_h vddl vdd vss goats_ls

* reference and ladder
xbias   vdd vss en_h enb_h ibn ibp ibn_b ibp_b goats_bias
xladder vdd vss en_h enb_h tap10 tap50 tap90 goats_ladder

* receiver current sense
xisense t0 t1 t2 t3 ret vss goats_isense

* select level shifters, mux A
xls0    sel0 on0 off0 vddl vdd vss goats_ls
xls1    sel1 on1 off1 vddl vdd vss goats_ls
xls2    sel2 on2 off2 vddl vdd vss goats_ls
xls3    sel3 on3 off3 vddl vdd vss goats_ls
xls4    sel4 on4 off4 vddl vdd vss goats_ls
xls5    sel5 on5 off5 vddl vdd vss goats_ls
xls6    sel6 on6 off6 vddl vdd vss goats_ls
xls7    sel7 on7 off7 vddl vdd vss goats_ls

* mux A
xtg0    sense0 bus on0 off0 vdd vss goats_tg
xtg1    sense1 bus on1 off1 vdd vss goats_tg
xtg2    sense2 bus on2 off2 vdd vss goats_tg
xtg3    sense3 bus on3 off3 vdd vss goats_tg
xtg4    sense4 bus on4 off4 vdd vss goats_tg
xtg5    tap10  bus on5 off5 vdd vss goats_tg
xtg6    tap50  bus on6 off6 vdd vss goats_tg
xtg7    tap90  bus on7 off7 vdd vss goats_tg

* return to bus A, pair mode
xls_ret sel_ret on_ret off_ret vddl vdd vss goats_ls
xtg_ret ret     bus    on_ret off_ret vdd vss goats_tg

* select level shifters, mux B
xlsb0   selb0 on_b0 off_b0 vddl vdd vss goats_ls
xlsb1   selb1 on_b1 off_b1 vddl vdd vss goats_ls
xlsb2   selb2 on_b2 off_b2 vddl vdd vss goats_ls
xlsb3   selb3 on_b3 off_b3 vddl vdd vss goats_ls
xlsb4   selb4 on_b4 off_b4 vddl vdd vss goats_ls
xlsb5   selb5 on_b5 off_b5 vddl vdd vss goats_ls
xlsb6   selb6 on_b6 off_b6 vddl vdd vss goats_ls
xlsb7   selb7 on_b7 off_b7 vddl vdd vss goats_ls

* mux B
xtgb0   t0    busb on_b0 off_b0 vdd vss goats_tg
xtgb1   t1    busb on_b1 off_b1 vdd vss goats_tg
xtgb2   t2    busb on_b2 off_b2 vdd vss goats_tg
xtgb3   t3    busb on_b3 off_b3 vdd vss goats_tg
xtgb4   ret   busb on_b4 off_b4 vdd vss goats_tg
xtgb5   tap10 busb on_b5 off_b5 vdd vss goats_tg
xtgb6   tap50 busb on_b6 off_b6 vdd vss goats_tg
xtgb7   tap90 busb on_b7 off_b7 vdd vss goats_tg

* buffers
xbuffer   bus  pad   ibn   ibp   en_h enb_h vdd vss goats_buffer
xbuffer_b busb pad_b ibn_b ibp_b en_h enb_h vdd vss goats_buffer

* estimated wire loads
* Routes are taken at about 0.2 fF/um of Metal2 with its neighbours. The bus
* runs about 150 um past the eight gates to the buffer input. The enable pair
* and the bias currents cross the macro, about 200 um and 100 um, and the pad
* route about 200 um to the macro edge. Sense routes count only their part
* inside the macro, about 50 um, and each shifter sits beside its gate.
cw_bus    bus    vss 30f
cw_en     en_h   vss 40f
cw_enb    enb_h  vss 40f
cw_ibn    ibn    vss 20f
cw_ibp    ibp    vss 20f
cw_tap10  tap10  vss 10f
cw_tap50  tap50  vss 10f
cw_tap90  tap90  vss 10f
cw_sense0 sense0 vss 10f
cw_sense1 sense1 vss 10f
cw_sense2 sense2 vss 10f
cw_sense3 sense3 vss 10f
cw_sense4 sense4 vss 10f
cw_on0    on0    vss 5f
cw_on1    on1    vss 5f
cw_on2    on2    vss 5f
cw_on3    on3    vss 5f
cw_on4    on4    vss 5f
cw_on5    on5    vss 5f
cw_on6    on6    vss 5f
cw_on7    on7    vss 5f
cw_off0   off0   vss 5f
cw_off1   off1   vss 5f
cw_off2   off2   vss 5f
cw_off3   off3   vss 5f
cw_off4   off4   vss 5f
cw_off5   off5   vss 5f
cw_off6   off6   vss 5f
cw_off7   off7   vss 5f
cw_pad    pad    vss 40f

* estimated wire loads, second path
* Taken the same way, at about 0.2 fF/um of Metal2. Mux B and TG 8 sit in a
* second row, TG 8 beside channel 4 where ret enters, so bus B runs about
* 170 um past nine gates to buffer B and a spur of about 60 um takes TG 8 to
* bus A. Ret runs about 150 um from goats_isense to both gates, the current
* inputs about 50 um inside the macro, the second bias pair about 100 um, and
* the enable pair about 100 um on to buffer B. Pad B's route is as pad A's.
cw_busb   busb    vss 34f
cw_bus8   bus     vss 12f
cw_ret    ret     vss 30f
cw_t0     t0      vss 10f
cw_t1     t1      vss 10f
cw_t2     t2      vss 10f
cw_t3     t3      vss 10f
cw_ibn_b  ibn_b   vss 20f
cw_ibp_b  ibp_b   vss 20f
cw_en_b   en_h    vss 20f
cw_enb_b  enb_h   vss 20f
cw_on_b0  on_b0   vss 5f
cw_on_b1  on_b1   vss 5f
cw_on_b2  on_b2   vss 5f
cw_on_b3  on_b3   vss 5f
cw_on_b4  on_b4   vss 5f
cw_on_b5  on_b5   vss 5f
cw_on_b6  on_b6   vss 5f
cw_on_b7  on_b7   vss 5f
cw_on_r   on_ret  vss 5f
cw_off_b0 off_b0  vss 5f
cw_off_b1 off_b1  vss 5f
cw_off_b2 off_b2  vss 5f
cw_off_b3 off_b3  vss 5f
cw_off_b4 off_b4  vss 5f
cw_off_b5 off_b5  vss 5f
cw_off_b6 off_b6  vss 5f
cw_off_b7 off_b7  vss 5f
cw_off_r  off_ret vss 5f
cw_pad_b  pad_b   vss 40f
.ends
