demo leakage bench
* the core is not in this deck: core
xgate node bus vdd 0 gate w=1u
.end
