GOATS analog supply up with the logic supply absent
* ---------------------------------------------------------------------------
* powerup.spice  VDD first, VDDL off, sense and supply currents
* ---------------------------------------------------------------------------
.include netlist/goats_analog.spice
.include benches/receiver_mirror.spice

* ---------------------------------------------------------------- supplies
* The logic supply stays off for the whole run.
vvss  vss  0 0
vvddl vddl 0 0
vvdd  vdd  0 pwl(0 0 1u {vdd})

* ---------------------------------------------------------------- sensed nodes
* Neighbours sit at opposite rails, so any half-on gate carries current
* between them over the bus. The high level follows VDD without loading it.
ehigh high 0 vdd 0 1
vlow  low  0 0
rsrc0 high meter0 1k
rsrc1 low  meter1 1k
rsrc2 high meter2 1k
rsrc3 low  meter3 1k
rsrc4 high meter4 1k
vm0   meter0 sense0 0
vm1   meter1 sense1 0
vm2   meter2 sense2 0
vm3   meter3 sense3 0
vm4   meter4 sense4 0

* ---------------------------------------------------------------- receiver bias currents
* The receiver may run whenever VDD is up, so its mirrors feed 5, 20, 50 and
* 100 uA from the start. That spreads t0 to t3 and ret over about 1 V, the
* widest they reach in service, across every off gate of mux B and TG 8.
* The mirrors have a supply of their own, so vvdd carries the macro alone.
vvdd_rx vdd_rx  0       pwl(0 0 1u {vdd})
irx     rx_gate 0       pwl(0 0 1u 5u)
xrx     rx_gate t0 t1 t2 t3 vdd_rx receiver_mirror

* ---------------------------------------------------------------- logic inputs
* The unpowered logic holds every select and the enable near VSS.
rsel0   sel0    vss 1k
rsel1   sel1    vss 1k
rsel2   sel2    vss 1k
rsel3   sel3    vss 1k
rsel4   sel4    vss 1k
rsel5   sel5    vss 1k
rsel6   sel6    vss 1k
rsel7   sel7    vss 1k
rselb0  selb0   vss 1k
rselb1  selb1   vss 1k
rselb2  selb2   vss 1k
rselb3  selb3   vss 1k
rselb4  selb4   vss 1k
rselb5  selb5   vss 1k
rselb6  selb6   vss 1k
rselb7  selb7   vss 1k
rret    sel_ret vss 1k
ren     en      vss 1k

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
* Gate drive is the larger of an NMOS gate above VSS and a PMOS gate below
* VDD, over all seventeen gates of both muxes and TG 8.
.control
save i(vvdd) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) v(vdd)
foreach g 0 1 2 3 4 5 6 7 _b0 _b1 _b2 _b3 _b4 _b5 _b6 _b7 _ret
save v(xdut.on$g) v(xdut.off$g)
end
tran 2n 8u 0 10n
meas tran supply_current avg i(vvdd) from=6u to=8u
meas tran i_sense0 avg i(vm0) from=6u to=8u
meas tran i_sense1 avg i(vm1) from=6u to=8u
meas tran i_sense2 avg i(vm2) from=6u to=8u
meas tran i_sense3 avg i(vm3) from=6u to=8u
meas tran i_sense4 avg i(vm4) from=6u to=8u
let sense_na = 1e9 * max(max(max(abs(i_sense0), abs(i_sense1)), max(abs(i_sense2), abs(i_sense3))), abs(i_sense4))
let idd_ua = 1e6 * abs(supply_current)

let gate_drive_v = 0
foreach g 0 1 2 3 4 5 6 7 _b0 _b1 _b2 _b3 _b4 _b5 _b6 _b7 _ret
let drive = max(v(xdut.on$g), v(vdd) - v(xdut.off$g))
meas tran drive$g max drive from=6u to=8u
let gate_drive_v = max(gate_drive_v, drive$g)
end

echo "sense_na = $&sense_na"
echo "idd_ua = $&idd_ua"
echo "gate_drive_v = $&gate_drive_v"
.endc
.end
