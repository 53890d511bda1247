# Every form the reader takes
kind = "analog"   # a comment after a value
kit = "sky130"

[[ corner ]]  # spaces inside the header
name = "cold"
process = "ss"
vdd = +1.62e0
temp = -4.0E1
res = "low"

[[spec]]
name = "leak"
figure = "dc.leak_na"
max = 2.5e-3
unit = "nA # no comment here"
about = "a \"quoted\" word, a backslash \\ and \u0041"
at = { temp = [ -40, 27, ], label = "cold", empty = [] }
samples = 0
stretch = false
statistic = "mean"

[[spec]]
name = "floor"
figure = "dc.floor_na"
min = -1
stretch = true
