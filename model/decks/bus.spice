GOATS model bench: channel resistance, tap resistance and bus pole
* ---------------------------------------------------------------------------
* bus.spice  one TG at 10%, 50% and 90% of VDD, ladder taps, bus poles, t0 and ret
* ---------------------------------------------------------------------------
.include netlist/goats_analog.spice
.param level = 0.5

* supplies
vvss  vss  0 0
vvdd  vdd  0 {vdd}
vvddl vddl 0 {vddl}

* TG on-resistance, 10 mV across each gate held on at the rails
va10  a10 0 {0.1*vdd}
vb10  b10 0 {0.1*vdd - 10m}
va50  a50 0 {0.5*vdd}
vb50  b50 0 {0.5*vdd - 10m}
va90  a90 0 {0.9*vdd}
vb90  b90 0 {0.9*vdd - 10m}
xtg10 a10 b10 vdd 0 vdd 0 goats_tg
xtg50 a50 b50 vdd 0 vdd 0 goats_tg
xtg90 a90 b90 vdd 0 vdd 0 goats_tg

* ladder source resistance, one test current into each tap of its own ladder
vlen  len  0 {vdd}
vlenb lenb 0 0
xl10  vdd 0 len lenb t10 u50 u90 goats_ladder
xl50  vdd 0 len lenb v10 t50 v90 goats_ladder
xl90  vdd 0 len lenb w10 w50 t90 goats_ladder
it10  0 t10 dc 0 ac 1
it50  0 t50 dc 0 ac 1
it90  0 t90 dc 0 ac 1

* macro with sense4 selected, source at the level through 1 kOhm
vsrc4 src4 0 dc {level*vdd} ac 1
rsrc4 src4 sense4 1k
vmid  mid  0 {0.5*vdd}
rs0   mid  sense0 1k
rs1   mid  sense1 1k
rs2   mid  sense2 1k
rs3   mid  sense3 1k
vhigh high 0 {vddl}
rsel4 high sel4 1k
ren   high en   1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel5 sel5 0 1k
rsel6 sel6 0 1k
rsel7 sel7 0 1k

* path B on t0, receiver currents as in the pair bench
* t0's current carries 1 uA of AC, which moves ret by well under a millivolt,
* so what TG 8 couples from ret into bus A stays out of bus A's pole.
it0    vdd     t0 dc 5u ac 1u
it1    vdd     t1 20u
it2    vdd     t2 50u
it3    vdd     t3 100u
rselb0 high    selb0 1k
rselb1 selb1   0 1k
rselb2 selb2   0 1k
rselb3 selb3   0 1k
rselb4 selb4   0 1k
rselb5 selb5   0 1k
rselb6 selb6   0 1k
rselb7 selb7   0 1k
rret   sel_ret 0 1k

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
op
let t0_v = v(t0)
echo "t0_v = $&t0_v"
let r_tg_10 = 10m / abs(i(vb10))
let r_tg_50 = 10m / abs(i(vb50))
let r_tg_90 = 10m / abs(i(vb90))
echo "r_tg_10_ohm = $&r_tg_10"
echo "r_tg_50_ohm = $&r_tg_50"
echo "r_tg_90_ohm = $&r_tg_90"

ac lin 1 1k 1k
let r_tap10 = mag(v(t10))
let r_tap50 = mag(v(t50))
let r_tap90 = mag(v(t90))
echo "r_tap10_ohm = $&r_tap10"
echo "r_tap50_ohm = $&r_tap50"
echo "r_tap90_ohm = $&r_tap90"
let r_top    = mag(v(t0)) / 1u
let r_return = mag(v(xdut.ret)) / 1u
echo "r_top_ohm = $&r_top"
echo "r_return_ohm = $&r_return"

alterparam level = 0.1
reset
ac dec 50 100k 10g
let bus_db = db(v(xdut.bus) / v(src4))
wrdata bus_10.txt bus_db
alterparam level = 0.5
reset
ac dec 50 100k 10g
let bus_db = db(v(xdut.bus) / v(src4))
wrdata bus_50.txt bus_db
alterparam level = 0.9
reset
ac dec 50 100k 10g
let bus_db = db(v(xdut.bus) / v(src4))
wrdata bus_90.txt bus_db
let bus_b_db = db(v(xdut.busb) / v(t0))
wrdata bus_b.txt bus_b_db
.endc
.end
