GOATS crosstalk between the two paths at 1 MHz
* ---------------------------------------------------------------------------
* crosstalk.spice  whole analog macro, static selects, small signal
* ---------------------------------------------------------------------------
* Each case sets the selects, then one source carries the signal. The
* selects are held static, so each case takes the operating point of its own
* select levels, and the deck counts any gate found at the wrong level.
.include netlist/goats_analog.spice
.include benches/receiver_mirror.spice
.csparam logic_high = {vddl}
.csparam supply     = {vdd}

* ---------------------------------------------------------------- supplies
vvss  vss  0 0
vvddl vddl 0 {vddl}
vvdd  vdd  0 {vdd}

* ---------------------------------------------------------------- sensed nodes
vsrc0 src0 0 dc {0.5*vdd} ac 0
vsrc1 src1 0 {0.5*vdd}
vsrc2 src2 0 {0.4*vdd}
vsrc3 src3 0 {0.6*vdd}
vsrc4 src4 0 {0.7*vdd}
rsrc0 src0 sense0 1k
rsrc1 src1 sense1 1k
rsrc2 src2 sense2 1k
rsrc3 src3 sense3 1k
rsrc4 src4 sense4 1k

* ---------------------------------------------------------------- receiver bias currents
* The receiver's PMOS mirror feeds 5, 20, 50 and 100 uA as in the pair
* bench, and a small-signal current beside it stands for a ripple on t0.
irx    rx_gate 0       5u
xrx    rx_gate t0 t1 t2 t3 vdd receiver_mirror
irip   vdd     t0      dc 0 ac 0

* ---------------------------------------------------------------- selects
vsel0  sel0_s  0 0
vsel1  sel1_s  0 0
vselb0 selb0_s 0 0
vselb6 selb6_s 0 0
vret   ret_s   0 0
ven    en_s    0 {vddl}
vlow   low_s   0 0
xbsel0  sel0    sel0_s  vddl vss sg13g2_buf_1
xbsel1  sel1    sel1_s  vddl vss sg13g2_buf_1
xbselb0 selb0   selb0_s vddl vss sg13g2_buf_1
xbselb6 selb6   selb6_s vddl vss sg13g2_buf_1
xbret   sel_ret ret_s   vddl vss sg13g2_buf_1
xben    en      en_s    vddl vss sg13g2_buf_1
xblow   low     low_s   vddl vss sg13g2_buf_1

* ---------------------------------------------------------------- macro and pads
xdut sense0 sense1 sense2 sense3 sense4 t0 t1 t2 t3
+ sel0 sel1 low low low low low low
+ selb0 low low low low low selb6 low sel_ret en pad pad_b
+ vddl vdd vss goats_analog

cpad    pad   0 0.3p
cload   pad   0 10p
rload   pad   0 1k
cpad_b  pad_b 0 0.3p
cload_b pad_b 0 10p
rload_b pad_b 0 1k

* ---------------------------------------------------------------- run
.control
let high = logic_high
let half = supply / 2

* read: pad A on sense0, signal on it, pad B on tap50
alter vsel0 dc = $&high
alter vselb6 dc = $&high
alter vsrc0 acmag = 1
op
let wrong = (v(xdut.on0) lt half) + (v(xdut.on1) gt half) + (v(xdut.on_b6) lt half) + (v(xdut.on_ret) gt half)
ac dec 10 100k 10meg
let cross_db = -db(v(pad_b) / v(src0))
meas ac a_to_b find cross_db at=1meg

* pair: pad B on t0, pad A on ret through TG 8, signal on the off sense0
alter vsel0 dc = 0
alter vselb6 dc = 0
alter vselb0 dc = $&high
alter vret dc = $&high
op
let wrong = (v(xdut.on_b0) lt half) + (v(xdut.on_ret) lt half) + (v(xdut.on0) gt half) + (v(xdut.on_b6) gt half)
ac dec 10 100k 10meg
let sense_b_db = -db(v(pad_b) / v(src0))
meas ac sense_to_b find sense_b_db at=1meg

* pair: signal on the t0 current
alter vsrc0 acmag = 0
alter irip acmag = 1u
ac dec 10 100k 10meg
let tk_a_db     = db(v(pad) / v(pad_b))
let ret_a_db    = db(v(xdut.ret) / v(pad_b))
let tk_error_db = db((v(pad) - v(xdut.ret)) / v(pad_b))
meas ac tk_at_a    find tk_a_db     at=1meg
meas ac ret_at_a   find ret_a_db    at=1meg
meas ac tk_error_a find tk_error_db at=1meg

* The measures stay in the plots where they were taken.
let select_errors   = op1.wrong + op2.wrong
let read_a_to_b     = ac1.a_to_b
let pair_sense_to_b = ac2.sense_to_b
let pair_tk_at_a    = tk_at_a
let pair_ret_at_a   = ret_at_a
let pair_tk_error_a = tk_error_a
echo "select_errors = $&select_errors"
echo "read_a_to_b_db = $&read_a_to_b"
echo "pair_sense_to_b_db = $&pair_sense_to_b"
echo "pair_tk_at_a_db = $&pair_tk_at_a"
echo "pair_ret_at_a_db = $&pair_ret_at_a"
echo "pair_tk_error_a_db = $&pair_tk_error_a"
.endc
.end
