# A corner without a supply
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 19.5
max = 20.5
