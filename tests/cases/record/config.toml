include = "tests/cases/record/limits.toml"

[library]
cells = ["pfd", "amp"]
schematic = "netlist/{cell}.spice"

[[cell]]
name = "amp"
layout = "build/layout/amp.mag"

[[bench]]
name = "charge"
deck = "bench/charge.spice"

[[bench]]
name = "amp_gain"
deck = "bench/amp_gain.spice"
