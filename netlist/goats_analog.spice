* ---------------------------------------------------------------------------
* goats_analog  whole analog macro with estimated wire loads
* ---------------------------------------------------------------------------
.include netlist/goats_buffer.spice

.subckt goats_analog sense0 sense1 sense2 sense3 sense4
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en pad vddl vdd vss

* enable
xls_en  en   en_h  enb_h vddl vdd vss goats_ls

* reference and ladder
xbias   vdd vss en_h enb_h ibn ibp goats_bias
xladder vdd vss en_h enb_h tap10 tap50 tap90 goats_ladder

* select level shifters
xls0    sel0 on0 off0 vddl vdd vss goats_ls
xls1    sel1 on1 off1 vddl vdd vss goats_ls
xls2    sel2 on2 off2 vddl vdd vss goats_ls
xls3    sel3 on3 off3 vddl vdd vss goats_ls
xls4    sel4 on4 off4 vddl vdd vss goats_ls
xls5    sel5 on5 off5 vddl vdd vss goats_ls
xls6    sel6 on6 off6 vddl vdd vss goats_ls
xls7    sel7 on7 off7 vddl vdd vss goats_ls

* mux
xtg0    sense0 bus on0 off0 vdd vss goats_tg
xtg1    sense1 bus on1 off1 vdd vss goats_tg
xtg2    sense2 bus on2 off2 vdd vss goats_tg
xtg3    sense3 bus on3 off3 vdd vss goats_tg
xtg4    sense4 bus on4 off4 vdd vss goats_tg
xtg5    tap10  bus on5 off5 vdd vss goats_tg
xtg6    tap50  bus on6 off6 vdd vss goats_tg
xtg7    tap90  bus on7 off7 vdd vss goats_tg

* buffer
xbuffer bus pad ibn ibp en_h enb_h vdd vss goats_buffer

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
.ends
