GOATS charge kicked into a sensed node as its channel closes and opens
* ---------------------------------------------------------------------------
* injection.spice  whole analog macro, one sense node, selects from stdcells
* ---------------------------------------------------------------------------
* Channel 1 reads a node at the same level first, so bus A starts where the
* sensed node sits and only the break-before-make gap moves it. Channel 0 is
* then closed and opened again. The sensed node carries only the macro's own
* route, so its disturbance is that of a node with no capacitance outside.
.include netlist/goats_analog.spice
.param rsource   = 1k
.param level     = 0.5
.param t_en      = 1.2u
.param t_other   = 3u
.param t_release = 4u
.param t_close   = 4.2u
.param t_open    = 5.2u
.param t_edge    = 100p

* ---------------------------------------------------------------- supplies
vvss  vss  0 0
vvddl vddl 0 pwl(0 0 0.5u {vddl})
vvdd  vdd  0 pwl(0 0 0.5u 0 1u {vdd})

* ---------------------------------------------------------------- sensed nodes
* The meter lies between the source resistor and the node, so its current is
* the charge that the source gives back to the node.
vsrc0   src0   0 {level*vdd}
rsrc0   src0   meter0 {rsource}
vmeter0 meter0 sense0 0
vsrc1   src1   0 {level*vdd}
rsrc1   src1   sense1 1k
vsrc2   src2   0 {0.4*vdd}
rsrc2   src2   sense2 1k
vsrc3   src3   0 {0.6*vdd}
rsrc3   src3   sense3 1k
vsrc4   src4   0 {0.7*vdd}
rsrc4   src4   sense4 1k

* ---------------------------------------------------------------- selects
* Channel 1 falls at t_release and channel 0 rises two 100 ns cycles later,
* as the controller's break-before-make spaces them.
ven_s  en_s  0 pwl(0 0 {t_en} 0 {t_en + t_edge} {vddl})
vsel0  sel0_s 0 pwl(0 0 {t_close} 0 {t_close + t_edge} {vddl} {t_open} {vddl} {t_open + t_edge} 0)
vsel1  sel1_s 0 pwl(0 0 {t_other} 0 {t_other + t_edge} {vddl} {t_release} {vddl} {t_release + t_edge} 0)
vlow   low_s  0 0
xben   en     en_s   vddl vss sg13g2_buf_1
xbsel0 sel0   sel0_s vddl vss sg13g2_buf_1
xbsel1 sel1   sel1_s vddl vss sg13g2_buf_1
xblow  low    low_s  vddl vss sg13g2_buf_1

* ---------------------------------------------------------------- macro and pads
xdut sense0 sense1 sense2 sense3 sense4 t0 t1 t2 t3
+ sel0 sel1 low low low low low low
+ low low low low low low low low low en pad pad_b
+ vddl vdd vss goats_analog

* The kit's bondpad model is empty, so the pad metal is an estimate.
cpad    pad   0 0.3p
cload   pad   0 10p
rload   pad   0 1k
cpad_b  pad_b 0 0.3p
cload_b pad_b 0 10p
rload_b pad_b 0 1k

* ---------------------------------------------------------------- run
.control
save v(sense0) i(vmeter0) v(sel0) v(vddl) v(xdut.bus) v(pad)
tran 0.5n 6.2u 0 1n

let sel_share = v(sel0) / vecmax(v(vddl))
meas tran edge_close when sel_share=0.5 rise=1
meas tran edge_open  when sel_share=0.5 fall=1

* levels before each edge and at the end of each state
let before_close = edge_close - 100n
let after_close  = edge_close + 900n
let before_open  = edge_open - 100n
let after_open   = edge_open + 900n
meas tran rest_open   avg v(sense0) from=$&before_close to=$&edge_close
meas tran rest_closed avg v(sense0) from=$&before_open  to=$&edge_open
meas tran end_open    avg v(sense0) from=$&after_open   to=6.2u
meas tran bus_before  find v(xdut.bus) at=$&edge_close
meas tran base_open   avg i(vmeter0) from=$&before_close to=$&edge_close
meas tran base_closed avg i(vmeter0) from=$&before_open  to=$&edge_open

* peak departure from the level before the edge
meas tran high_close max v(sense0) from=$&edge_close to=$&after_close
meas tran low_close  min v(sense0) from=$&edge_close to=$&after_close
meas tran high_open  max v(sense0) from=$&edge_open  to=$&after_open
meas tran low_open   min v(sense0) from=$&edge_open  to=$&after_open
let close_peak_mv = 1000 * max(high_close - rest_open, rest_open - low_close)
let open_peak_mv  = 1000 * max(high_open - rest_closed, rest_closed - low_open)

* charge the source returns to the node, less the steady current before the edge
let to_close = edge_close + 800n
let to_open  = edge_open + 800n
meas tran flow_close integ i(vmeter0) from=$&edge_close to=$&to_close
meas tran flow_open  integ i(vmeter0) from=$&edge_open  to=$&to_open
let close_charge_fc = 1e15 * (flow_close - 800n * base_open)
let open_charge_fc  = 1e15 * (flow_open - 800n * base_closed)

* recovery to within 0.1 mV of the level at the end of each state
let outside_close = abs(v(sense0) - rest_closed) / 1e-4
let outside_open  = abs(v(sense0) - end_open) / 1e-4
meas tran back_close when outside_close=1 fall=last from=$&edge_close to=$&edge_open
meas tran back_open  when outside_open=1  fall=last from=$&edge_open  to=6.2u
let close_recover_ns = 1e9 * (back_close - edge_close)
let open_recover_ns  = 1e9 * (back_open - edge_open)
let bus_offset_mv    = 1000 * (bus_before - rest_open)

echo "bus_offset_mv = $&bus_offset_mv"
echo "close_peak_mv = $&close_peak_mv"
echo "close_charge_fc = $&close_charge_fc"
echo "close_recover_ns = $&close_recover_ns"
echo "open_peak_mv = $&open_peak_mv"
echo "open_charge_fc = $&open_charge_fc"
echo "open_recover_ns = $&open_recover_ns"
.endc
.end
