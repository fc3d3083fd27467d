GOATS static pair read: both paths on fixed selects, no controller
* ---------------------------------------------------------------------------
* isense_pair.spice  pair reads and single reads on fixed selects
* ---------------------------------------------------------------------------
.include netlist/goats_analog.spice
.include benches/receiver_mirror.spice

* ---------------------------------------------------------------- sequence
* Twelve slots after enable, each select dropped 50 ns before the next one
* rises. Slots 1 to 4 are pair reads of t0 to t3 with pad A on ret. Slots 5
* to 12 read every other channel alone, pad A on sense0 to the 90% tap and
* pad B on ret, the three taps and t0 to t3.
.param t_enable = 2.3u
.param t_first  = 5u
.param t_slot   = 1u
.param t_gap    = 50n
.param t_edge   = 1n
.param t_s2     = {t_first}
.param t_s3     = {t_s2 + t_slot}
.param t_s4     = {t_s3 + t_slot}
.param t_s5     = {t_s4 + t_slot}
.param t_s6     = {t_s5 + t_slot}
.param t_s7     = {t_s6 + t_slot}
.param t_s8     = {t_s7 + t_slot}
.param t_s9     = {t_s8 + t_slot}
.param t_s10    = {t_s9 + t_slot}
.param t_s11    = {t_s10 + t_slot}
.param t_s12    = {t_s11 + t_slot}
.param t_end    = {t_s12 + t_slot}

* ---------------------------------------------------------------- supplies
vvss  vss  0 0
vvddl vddl 0 pwl(0 0 1u {vddl})
vvdd  vdd  0 pwl(0 0 1u 0 2u {vdd})

* ---------------------------------------------------------------- sensed nodes
* Every sense node at its own level, so a crossed channel shows.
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
irx   rx_gate 0 pwl(0 0 2u 0 2.5u 5u)
xrx   rx_gate t0 t1 t2 t3 vdd receiver_mirror

* ---------------------------------------------------------------- fixed selects
* A select held from slot a to slot b rises at the start of slot a and falls
* a gap before the end of slot b.
ven     en      0 pwl(0 0 {t_enable} 0 {t_enable + t_edge} {vddl})
vret    sel_ret 0 pwl(0 0 {t_enable} 0 {t_enable + t_edge} {vddl}
+ {t_s5 - t_gap} {vddl} {t_s5 - t_gap + t_edge} 0)
vsel0   sel0    0 pwl(0 0 {t_s5}  0 {t_s5 + t_edge}  {vddl} {t_s6 - t_gap}  {vddl} {t_s6 - t_gap + t_edge}  0)
vsel1   sel1    0 pwl(0 0 {t_s6}  0 {t_s6 + t_edge}  {vddl} {t_s7 - t_gap}  {vddl} {t_s7 - t_gap + t_edge}  0)
vsel2   sel2    0 pwl(0 0 {t_s7}  0 {t_s7 + t_edge}  {vddl} {t_s8 - t_gap}  {vddl} {t_s8 - t_gap + t_edge}  0)
vsel3   sel3    0 pwl(0 0 {t_s8}  0 {t_s8 + t_edge}  {vddl} {t_s9 - t_gap}  {vddl} {t_s9 - t_gap + t_edge}  0)
vsel4   sel4    0 pwl(0 0 {t_s9}  0 {t_s9 + t_edge}  {vddl} {t_s10 - t_gap} {vddl} {t_s10 - t_gap + t_edge} 0)
vsel5   sel5    0 pwl(0 0 {t_s10} 0 {t_s10 + t_edge} {vddl} {t_s11 - t_gap} {vddl} {t_s11 - t_gap + t_edge} 0)
vsel6   sel6    0 pwl(0 0 {t_s11} 0 {t_s11 + t_edge} {vddl} {t_s12 - t_gap} {vddl} {t_s12 - t_gap + t_edge} 0)
vsel7   sel7    0 pwl(0 0 {t_s12} 0 {t_s12 + t_edge} {vddl})
vselb0  selb0   0 pwl(0 0 {t_enable} 0 {t_enable + t_edge} {vddl} {t_s2 - t_gap} {vddl} {t_s2 - t_gap + t_edge} 0
+ {t_s9} 0 {t_s9 + t_edge} {vddl} {t_s10 - t_gap} {vddl} {t_s10 - t_gap + t_edge} 0)
vselb1  selb1   0 pwl(0 0 {t_s2} 0 {t_s2 + t_edge} {vddl} {t_s3 - t_gap} {vddl} {t_s3 - t_gap + t_edge} 0
+ {t_s10} 0 {t_s10 + t_edge} {vddl} {t_s11 - t_gap} {vddl} {t_s11 - t_gap + t_edge} 0)
vselb2  selb2   0 pwl(0 0 {t_s3} 0 {t_s3 + t_edge} {vddl} {t_s4 - t_gap} {vddl} {t_s4 - t_gap + t_edge} 0
+ {t_s11} 0 {t_s11 + t_edge} {vddl} {t_s12 - t_gap} {vddl} {t_s12 - t_gap + t_edge} 0)
vselb3  selb3   0 pwl(0 0 {t_s4} 0 {t_s4 + t_edge} {vddl} {t_s5 - t_gap} {vddl} {t_s5 - t_gap + t_edge} 0
+ {t_s12} 0 {t_s12 + t_edge} {vddl})
vselb4  selb4   0 pwl(0 0 {t_s5} 0 {t_s5 + t_edge} {vddl} {t_s6 - t_gap} {vddl} {t_s6 - t_gap + t_edge} 0)
vselb5  selb5   0 pwl(0 0 {t_s6} 0 {t_s6 + t_edge} {vddl} {t_s7 - t_gap} {vddl} {t_s7 - t_gap + t_edge} 0)
vselb6  selb6   0 pwl(0 0 {t_s7} 0 {t_s7 + t_edge} {vddl} {t_s8 - t_gap} {vddl} {t_s8 - t_gap + t_edge} 0)
vselb7  selb7   0 pwl(0 0 {t_s8} 0 {t_s8 + t_edge} {vddl} {t_s9 - t_gap} {vddl} {t_s9 - t_gap + t_edge} 0)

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
* KLU solves this many-device matrix faster than the default solver.
.option klu
.control
save v(pad) v(pad_b) v(sense0) v(sense1) v(sense2) v(sense3) v(sense4) v(t0) v(t1) v(t2) v(t3)
+ v(xdut.ret) v(xdut.tap10) v(xdut.tap50) v(xdut.tap90)
tran 10n 16u 0 50n

* read ends, 10 ns before each select falls (t_first and t_slot above)
let t_first = 5u
let t_slot  = 1u
let end0 = t_first - 60n
let end1 = end0 + t_slot
let end2 = end1 + t_slot
let end3 = end2 + t_slot
let end4 = end3 + t_slot
let end5 = end4 + t_slot
let end6 = end5 + t_slot
let end7 = end6 + t_slot
let end8 = end7 + t_slot
let end9 = end8 + t_slot
let end10 = end9 + t_slot
let end11 = end10 + t_slot

* both pads and the nodes that they read at each read end
let pa = vector(12)
let pb = vector(12)
let na = vector(12)
let nb = vector(12)
meas tran pa0 find v(pad)   at=$&end0
meas tran pb0 find v(pad_b) at=$&end0
meas tran na0 find v(xdut.ret) at=$&end0
meas tran nb0 find v(t0) at=$&end0
let pa[0] = pa0
let pb[0] = pb0
let na[0] = na0
let nb[0] = nb0
meas tran pa1 find v(pad)   at=$&end1
meas tran pb1 find v(pad_b) at=$&end1
meas tran na1 find v(xdut.ret) at=$&end1
meas tran nb1 find v(t1) at=$&end1
let pa[1] = pa1
let pb[1] = pb1
let na[1] = na1
let nb[1] = nb1
meas tran pa2 find v(pad)   at=$&end2
meas tran pb2 find v(pad_b) at=$&end2
meas tran na2 find v(xdut.ret) at=$&end2
meas tran nb2 find v(t2) at=$&end2
let pa[2] = pa2
let pb[2] = pb2
let na[2] = na2
let nb[2] = nb2
meas tran pa3 find v(pad)   at=$&end3
meas tran pb3 find v(pad_b) at=$&end3
meas tran na3 find v(xdut.ret) at=$&end3
meas tran nb3 find v(t3) at=$&end3
let pa[3] = pa3
let pb[3] = pb3
let na[3] = na3
let nb[3] = nb3
meas tran pa4 find v(pad)   at=$&end4
meas tran pb4 find v(pad_b) at=$&end4
meas tran na4 find v(sense0) at=$&end4
meas tran nb4 find v(xdut.ret) at=$&end4
let pa[4] = pa4
let pb[4] = pb4
let na[4] = na4
let nb[4] = nb4
meas tran pa5 find v(pad)   at=$&end5
meas tran pb5 find v(pad_b) at=$&end5
meas tran na5 find v(sense1) at=$&end5
meas tran nb5 find v(xdut.tap10) at=$&end5
let pa[5] = pa5
let pb[5] = pb5
let na[5] = na5
let nb[5] = nb5
meas tran pa6 find v(pad)   at=$&end6
meas tran pb6 find v(pad_b) at=$&end6
meas tran na6 find v(sense2) at=$&end6
meas tran nb6 find v(xdut.tap50) at=$&end6
let pa[6] = pa6
let pb[6] = pb6
let na[6] = na6
let nb[6] = nb6
meas tran pa7 find v(pad)   at=$&end7
meas tran pb7 find v(pad_b) at=$&end7
meas tran na7 find v(sense3) at=$&end7
meas tran nb7 find v(xdut.tap90) at=$&end7
let pa[7] = pa7
let pb[7] = pb7
let na[7] = na7
let nb[7] = nb7
meas tran pa8 find v(pad)   at=$&end8
meas tran pb8 find v(pad_b) at=$&end8
meas tran na8 find v(sense4) at=$&end8
meas tran nb8 find v(t0) at=$&end8
let pa[8] = pa8
let pb[8] = pb8
let na[8] = na8
let nb[8] = nb8
meas tran pa9 find v(pad)   at=$&end9
meas tran pb9 find v(pad_b) at=$&end9
meas tran na9 find v(xdut.tap10) at=$&end9
meas tran nb9 find v(t1) at=$&end9
let pa[9] = pa9
let pb[9] = pb9
let na[9] = na9
let nb[9] = nb9
meas tran pa10 find v(pad)   at=$&end10
meas tran pb10 find v(pad_b) at=$&end10
meas tran na10 find v(xdut.tap50) at=$&end10
meas tran nb10 find v(t2) at=$&end10
let pa[10] = pa10
let pb[10] = pb10
let na[10] = na10
let nb[10] = nb10
meas tran pa11 find v(pad)   at=$&end11
meas tran pb11 find v(pad_b) at=$&end11
meas tran na11 find v(xdut.tap90) at=$&end11
meas tran nb11 find v(t3) at=$&end11
let pa[11] = pa11
let pb[11] = pb11
let na[11] = na11
let nb[11] = nb11

* pair reads in slots 1 to 4, single reads on both pads after them
let pair = abs((pb[0,3] - pa[0,3]) - (nb[0,3] - na[0,3]))
let single_a = abs(pa[4,11] - na[4,11])
let single_b = abs(pb[4,11] - nb[4,11])
let pair_error_mv = 1000 * vecmax(pair)
let read_error_mv = 1000 * max(vecmax(single_a), vecmax(single_b))

echo "pair_error_mv = $&pair_error_mv"
echo "read_error_mv = $&read_error_mv"
.endc
.end
