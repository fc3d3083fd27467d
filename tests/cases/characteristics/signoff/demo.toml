include = "signoff/demo.limits.toml"

[library]
cells     = ["core", "gate"]
schematic = "cells/{cell}.spice"

[[cell]]
name   = "core"
layout = "build/core.gds"

[[bench]]
name = "gain"
deck = "benches/gain.spice"

[[bench]]
name = "leak"
deck = "benches/leak.spice"

[[bench]]
name = "system"
deck = "benches/system.spice"

[[spec]]
name    = "bandwidth_hot"
figure  = "gain.f3db_mhz"
min     = 25
unit    = "MHz"
corners = ["slow"]
at      = {temp = [125]}
stretch = true
reason  = "the hot slow case is the weakest"
about   = "Stretch: bandwidth at ss, 125 C (extracted core)"
