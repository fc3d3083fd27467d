# Known rows for the characteristics tests.
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 2.97
temp    = -40

[[corner]]
name    = "fast"
process = "ff"
vdd     = 3.63
temp    = 125

[[spec]]
name   = "gain_error"
figure = "gain.gain_error_pct"
max    = 0.1
unit   = "%"
about  = "Gain error (extracted amplifier)"

[[spec]]
name   = "bandwidth"
figure = "gain.f3db_mhz"
min    = 15
unit   = "MHz"
about  = "Bandwidth at mid-supply (extracted)"

[[spec]]
name      = "offset"
figure    = "gain.offset_mv"
min       = -12
max       = 12
unit      = "mV"
samples   = 30
statistic = "3sigma"
about     = "Offset, |mean| + 3 sigma (schematic, mismatch)"

[[spec]]
name    = "leakage"
figure  = "leak.leak_na"
max     = 2
unit    = "nA"
corners = ["fast"]
reason  = "leakage is stated hot"
about   = "Leakage into a node (schematic)"

[[spec]]
name   = "settling"
figure = "system.settle_ns"
max    = 1000
unit   = "ns"
about  = "Settling to 0.1%"

[[spec]]
name   = "model_settling"
figure = "model.settle_error_pct"
min    = -20
max    = 20
unit   = "%"
about  = "Model against transistors (model)"
