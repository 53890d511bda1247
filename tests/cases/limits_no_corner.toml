# A file without a corner
kind = "analog"
kit = "sky130"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 19.5
max = 20.5
