GOATS receiver sense return over its current range
* ---------------------------------------------------------------------------
* isense.spice  ret at 20 and 400 uA in all, top of a resistor
* ---------------------------------------------------------------------------
.param i_each = 5u

* supply and sense resistors
vvdd    vdd 0 {vdd}
xisense t0 t1 t2 t3 ret 0 goats_isense

* receiver bias currents, equal on the four inputs
irx0    vdd t0 {i_each}
irx1    vdd t1 {i_each}
irx2    vdd t2 {i_each}
irx3    vdd t3 {i_each}

.control
op
let low = v(ret)
set ret_low = "$&low"
alterparam i_each = 100u
reset
op
let ret_low_v    = $ret_low
let ret_high_v   = v(ret)
let headroom_v   = v(vdd) - v(t3)
echo "ret_low_v = $&ret_low_v"
echo "ret_high_v = $&ret_high_v"
echo "headroom_v = $&headroom_v"
.endc
.end
