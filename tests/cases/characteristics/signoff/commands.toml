# Command benches with measured rows, for the characteristics tests.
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

[[bench]]
name    = "model"
cell    = ["core"]
command = "python3 model/bench.py"

[[bench]]
name       = "logic"
command    = "sh tests/logic/run.sh"
no_corners = "digital"

[[bench]]
name       = "flow"
command    = "sh flow/run.sh"
no_corners = "the flow times its own library corners"

[[spec]]
name   = "model_settling"
figure = "model.settle_error_pct"
min    = -20
max    = 20
unit   = "%"
about  = "Model against transistors (model)"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
unit    = "checks"
corners = ["tt"]
reason  = "digital"
about   = "Controller bench: failed checks (Icarus)"

[[spec]]
name    = "flow_hold"
figure  = "flow.hold_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "the flow times its own library corners"
about   = "Controller worst hold slack"
