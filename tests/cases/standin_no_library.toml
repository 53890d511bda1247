include = "signoff/rfia.limits.toml"
name = "rfia"

[[cell]]
name = "rfia"
layout = ""

[[bench]]
name = "ac"
deck = "rfia/benches/ac.sp"
