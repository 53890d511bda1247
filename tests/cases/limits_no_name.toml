# A spec without a name
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
figure = "ac.gain_db"
max = 20.5
