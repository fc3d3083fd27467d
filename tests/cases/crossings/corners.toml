# ============================================================================
# corners.toml: two crossing corners for the report tests
# ============================================================================
[[corner]]
name    = "cold"
process = "ss"
vdd     = 2.97
temp    = -40
params  = {vddl = 1.08}

[[corner]]
name    = "hot"
process = "ff"
vdd     = 3.63
temp    = 125
res     = "bcs"
params  = {vddl = 1.32}
