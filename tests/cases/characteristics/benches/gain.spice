demo gain bench
.include netlist/buffer.spice
xdut in pad vdd 0 buffer
* xold in pad vdd 0 core
.end
