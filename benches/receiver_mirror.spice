* ---------------------------------------------------------------------------
* receiver_mirror.spice  receiver bias mirror for the benches
* ---------------------------------------------------------------------------
* The receiver's own PMOS mirror on its supply. The bench sinks the 5 uA
* reference from rx_gate, and the outputs are unequal so that a crossed
* channel shows.
.subckt receiver_mirror rx_gate t0 t1 t2 t3 vdd
xd   rx_gate rx_gate vdd vdd sg13_hv_pmos w=2u  l=2u ng=1    ; reference diode, 5 uA
x0   t0      rx_gate vdd vdd sg13_hv_pmos w=2u  l=2u ng=1    ; 5 uA
x1   t1      rx_gate vdd vdd sg13_hv_pmos w=8u  l=2u ng=4    ; 20 uA
x2   t2      rx_gate vdd vdd sg13_hv_pmos w=20u l=2u ng=10   ; 50 uA
x3   t3      rx_gate vdd vdd sg13_hv_pmos w=40u l=2u ng=20   ; 100 uA
.ends
