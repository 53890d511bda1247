include = "signoff/rfia.limits.toml"
name = "rfia"

[library]
cells = ["rfia_pair", "rfia_res", "rfia_ota"]
layout = "build/gds/{cell}.gds"
schematic = "rfia/schematic/{cell}.spice"

[[bench]]
name = "ac"
deck = "rfia/benches/ac.sp"
