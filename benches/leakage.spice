GOATS off-channel leakage into a sensed node
* ---------------------------------------------------------------------------
* leakage.spice  mux leakage, single gate, selected node, nine gates
* ---------------------------------------------------------------------------

* one mux channel as in goats_analog
.subckt channel sel node bus vddl vdd vss
xls sel on off vddl vdd vss goats_ls
xtg node bus on off vdd vss goats_tg
.ends

* buffer input, copies of the core's input pair gates
.subckt bus_load bus vdd vss
cwire bus  vss 30f
xin_n vss  bus vss vss sg13_hv_nmos w=40u l=1u  ng=1
xin_p vdd  bus vdd vdd sg13_hv_pmos w=64u l=0.5u ng=1
.ends

* supplies, logic first
vsl      vddl     0 pwl(0 0 1u {vddl})
vsh      vdd      0 pwl(0 0 1u 0 2u {vdd})
rlow     sel_low  0    1k
rhigh    sel_high vddl 1k

* single off gate, node low and bus high
xa1      sel_low node_a1 bus_a1 vddl vdd 0 channel
rn_a1    node_a1 meter_a1 1k
vm_a1    meter_a1 0 0
rb_a1    bus_a1 vdd 1k

* single off gate, node high and bus low
xa2      sel_low node_a2 bus_a2 vddl vdd 0 channel
rn_a2    node_a2 meter_a2 1k
vm_a2    vdd meter_a2 0
rb_a2    bus_a2 0 1k

* selected sense node low, eight others high (seven channels and TG 8)
xb1_0    sel_high node_b1 bus_b1 vddl vdd 0 channel
rn_b1    node_b1 meter_b1 1k
vm_b1    meter_b1 0 0
xb1_1    sel_low other_b1_1 bus_b1 vddl vdd 0 channel
xb1_2    sel_low other_b1_2 bus_b1 vddl vdd 0 channel
xb1_3    sel_low other_b1_3 bus_b1 vddl vdd 0 channel
xb1_4    sel_low other_b1_4 bus_b1 vddl vdd 0 channel
xb1_5    sel_low other_b1_5 bus_b1 vddl vdd 0 channel
xb1_6    sel_low other_b1_6 bus_b1 vddl vdd 0 channel
xb1_7    sel_low other_b1_7 bus_b1 vddl vdd 0 channel
xb1_8    sel_low other_b1_8 bus_b1 vddl vdd 0 channel
ro_b1_1  other_b1_1 vdd 1k
ro_b1_2  other_b1_2 vdd 1k
ro_b1_3  other_b1_3 vdd 1k
ro_b1_4  other_b1_4 vdd 1k
ro_b1_5  other_b1_5 vdd 1k
ro_b1_6  other_b1_6 vdd 1k
ro_b1_7  other_b1_7 vdd 1k
ro_b1_8  other_b1_8 vdd 1k
xload_b1 bus_b1 vdd 0 bus_load

* selected sense node high, eight others low (seven channels and TG 8)
xb2_0    sel_high node_b2 bus_b2 vddl vdd 0 channel
rn_b2    node_b2 meter_b2 1k
vm_b2    vdd meter_b2 0
xb2_1    sel_low other_b2_1 bus_b2 vddl vdd 0 channel
xb2_2    sel_low other_b2_2 bus_b2 vddl vdd 0 channel
xb2_3    sel_low other_b2_3 bus_b2 vddl vdd 0 channel
xb2_4    sel_low other_b2_4 bus_b2 vddl vdd 0 channel
xb2_5    sel_low other_b2_5 bus_b2 vddl vdd 0 channel
xb2_6    sel_low other_b2_6 bus_b2 vddl vdd 0 channel
xb2_7    sel_low other_b2_7 bus_b2 vddl vdd 0 channel
xb2_8    sel_low other_b2_8 bus_b2 vddl vdd 0 channel
ro_b2_1  other_b2_1 0 1k
ro_b2_2  other_b2_2 0 1k
ro_b2_3  other_b2_3 0 1k
ro_b2_4  other_b2_4 0 1k
ro_b2_5  other_b2_5 0 1k
ro_b2_6  other_b2_6 0 1k
ro_b2_7  other_b2_7 0 1k
ro_b2_8  other_b2_8 0 1k
xload_b2 bus_b2 vdd 0 bus_load

* nine-gate case
* A tap or ret read on bus A also has its own gate on bus B, held off while
* bus B reads a node at the other rail. Bus A holds the eight off gates of
* the other seven channels and TG 8 (or of the eight channels, for ret).

* tap or ret low, eight others high, bus B high
xc1_0    sel_high node_c1 bus_c1 vddl vdd 0 channel
rn_c1    node_c1 meter_c1 1k
vm_c1    meter_c1 0 0
xc1_1    sel_low other_c1_1 bus_c1 vddl vdd 0 channel
xc1_2    sel_low other_c1_2 bus_c1 vddl vdd 0 channel
xc1_3    sel_low other_c1_3 bus_c1 vddl vdd 0 channel
xc1_4    sel_low other_c1_4 bus_c1 vddl vdd 0 channel
xc1_5    sel_low other_c1_5 bus_c1 vddl vdd 0 channel
xc1_6    sel_low other_c1_6 bus_c1 vddl vdd 0 channel
xc1_7    sel_low other_c1_7 bus_c1 vddl vdd 0 channel
xc1_8    sel_low other_c1_8 bus_c1 vddl vdd 0 channel
ro_c1_1  other_c1_1 vdd 1k
ro_c1_2  other_c1_2 vdd 1k
ro_c1_3  other_c1_3 vdd 1k
ro_c1_4  other_c1_4 vdd 1k
ro_c1_5  other_c1_5 vdd 1k
ro_c1_6  other_c1_6 vdd 1k
ro_c1_7  other_c1_7 vdd 1k
ro_c1_8  other_c1_8 vdd 1k
xload_c1 bus_c1 vdd 0 bus_load

* own gate on bus B
xc1_b    sel_low node_c1 busb_c1 vddl vdd 0 channel
rb_c1    busb_c1 vdd 1k
xbusb_c1 busb_c1 vdd 0 bus_load

* tap or ret high, eight others low, bus B low
xc2_0    sel_high node_c2 bus_c2 vddl vdd 0 channel
rn_c2    node_c2 meter_c2 1k
vm_c2    vdd meter_c2 0
xc2_1    sel_low other_c2_1 bus_c2 vddl vdd 0 channel
xc2_2    sel_low other_c2_2 bus_c2 vddl vdd 0 channel
xc2_3    sel_low other_c2_3 bus_c2 vddl vdd 0 channel
xc2_4    sel_low other_c2_4 bus_c2 vddl vdd 0 channel
xc2_5    sel_low other_c2_5 bus_c2 vddl vdd 0 channel
xc2_6    sel_low other_c2_6 bus_c2 vddl vdd 0 channel
xc2_7    sel_low other_c2_7 bus_c2 vddl vdd 0 channel
xc2_8    sel_low other_c2_8 bus_c2 vddl vdd 0 channel
ro_c2_1  other_c2_1 0 1k
ro_c2_2  other_c2_2 0 1k
ro_c2_3  other_c2_3 0 1k
ro_c2_4  other_c2_4 0 1k
ro_c2_5  other_c2_5 0 1k
ro_c2_6  other_c2_6 0 1k
ro_c2_7  other_c2_7 0 1k
ro_c2_8  other_c2_8 0 1k
xload_c2 bus_c2 vdd 0 bus_load

* own gate on bus B
xc2_b    sel_low node_c2 busb_c2 vddl vdd 0 channel
rb_c2    busb_c2 0 1k
xbusb_c2 busb_c2 vdd 0 bus_load

* Each meter's own sign flips with the node's side, so every current is taken
* as a magnitude before the worst is picked.
.control
tran 2n 6u 0 20n
meas tran i_a1 avg i(vm_a1) from=5u to=6u
meas tran i_a2 avg i(vm_a2) from=5u to=6u
meas tran i_b1 avg i(vm_b1) from=5u to=6u
meas tran i_b2 avg i(vm_b2) from=5u to=6u
meas tran i_c1 avg i(vm_c1) from=5u to=6u
meas tran i_c2 avg i(vm_c2) from=5u to=6u
let leak_single_na   = max(abs(i_a1), abs(i_a2))*1e9
let leak_selected_na = max(abs(i_b1), abs(i_b2))*1e9
let leak_nine_na     = max(abs(i_c1), abs(i_c2))*1e9
let leak_na          = max(max(leak_single_na, leak_selected_na), leak_nine_na)
echo "leak_single_na = $&leak_single_na"
echo "leak_selected_na = $&leak_selected_na"
echo "leak_nine_na = $&leak_nine_na"
echo "leak_na = $&leak_na"
.endc
.end
