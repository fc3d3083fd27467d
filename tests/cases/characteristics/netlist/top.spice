* whole macro
.include netlist/buffer.spice
.subckt top in pad vdd vss
xgate in bus vdd vss gate
xbuf bus pad vdd vss buffer
.ends
