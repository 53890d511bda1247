include = "signoff/rfia.limits.toml"
name = "rfia"

[library]  # the drawn cells
cells = ["rfia_pair", "rfia_res"]
layout = "build/gds/{cell}.gds"
schematic = "rfia/schematic/{cell}.spice"
