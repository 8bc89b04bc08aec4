# Limits with two corners and two rows, the first corner without res or cap
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "slope_min"
figure = "dc.slope_min"
min = 45
unit = "mV/dec"

[[spec]]
name = "bandwidth"
figure = "ac.f3db"
min = 20
unit = "kHz"
