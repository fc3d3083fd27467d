demo whole circuit
.include netlist/top.spice
xdut in pad vdd 0 top
.end
