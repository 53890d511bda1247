include = "signoff/rfia.limits.toml"
name = "rfia"

[[bench]]
name = "supply"
command tclsh rfia/benches/supply.tcl
cell = "rfia"
