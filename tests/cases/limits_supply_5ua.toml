# Specification of the chopper instrumentation amplifier (rfia)
kind = "analog"
kit = "sky130"

# Process and passive corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
res = "high"
cap = "high"
vdd = 1.62
temp = 125

[[corner]]
name = "ss_cold"
process = "ss"
res = "low"
cap = "low"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_cold"
process = "ff"
res = "low"
cap = "low"
vdd = 1.98
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
res = "high"
cap = "high"
vdd = 1.62
temp = 125

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.62
temp = -40

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.62
temp = -40

# Binding rows
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 19.5
max = 20.5
unit = "dB"
about = "baseband gain, chopper held in each phase"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.98]}

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 5
unit = "uA"
about = "average supply current with the chopper running, bias included"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.98]}

[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 8
unit = "uVrms"
about = "input-referred noise from 1 Hz to 1 kHz, chopper held in each phase"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.98]}

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 60
unit = "dB"
about = "common-mode rejection at 50 kHz, worst sample"
samples = 30

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 1.0
unit = "%"
about = "total harmonic distortion for a 20 mVpp input"
samples = 30

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "differential loop, loop-gain probe"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.98]}

[[spec]]
name = "cm_phase_margin"
figure = "loop.cm_pm_deg"
min = 60
unit = "deg"
about = "common-mode feedback loop, loop-gain probe"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.98]}

[[spec]]
name = "startup"
figure = "startup.start_us"
max = 100
unit = "us"
about = "bias within 5 % of its final current, from the end of a 10 us supply ramp"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.98]}

# Stretch rows
[[spec]]
name = "conversion_gain"
figure = "demod.conv_gain_db"
min = 15.58
max = 16.58
unit = "dB"
about = "carrier amplitude to baseband output, the gain row plus 20 log10(2/pi)"
stretch = true

[[spec]]
name = "zin"
figure = "zin.zin_kohm"
min = 200
unit = "kOhm"
about = "differential input impedance at 50 kHz, chopper running"
stretch = true

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 1.0
unit = "mV"
about = "input-referred offset, 3 sigma"
samples = 30
statistic = "3sigma"
stretch = true

[[spec]]
name = "area"
figure = "rfia.area_um2"
max = 40000
unit = "um2"
about = "layout bounding box"
stretch = true
