include = "signoff/rfia.limits.toml"
name = "rfia"

[[bench]]
name = "ac"
deck = "rfia/benches/ac.sp"

[[fault]]
name = "feedback_resistor"
patch = "tests/faults/feedback_resistor.patch"
fails = "spec:gain_db"
