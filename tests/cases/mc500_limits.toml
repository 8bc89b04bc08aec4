# Rows for the mismatch report tests
name = "case"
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

[[spec]]
name = "slope_min"
figure = "dc.slope_min"
min = 45
unit = "mV/dec"
samples = 3

[[spec]]
name = "slope_max"
figure = "dc.slope_max"
max = 90
unit = "mV/dec"
samples = 3

[[spec]]
name = "fpn"
figure = "dc.vout_10n"
max = 8
unit = "mV"
samples = 3
statistic = "sigma"

[[spec]]
name = "source_room"
figure = "dc.source_room"
min = 0
unit = "mV"

[[spec]]
name = "bandwidth"
figure = "ac.f3db"
min = 20
unit = "kHz"
samples = 3

[[spec]]
name = "settling"
figure = "settle.t_settle"
max = 50
unit = "us"
samples = 3

# Left out: another corner, and a temperature sweep
[[spec]]
name = "slope_min_hot"
figure = "dc.slope_min"
min = 1000
unit = "mV/dec"
samples = 3
corners = ["ss_hot"]

[[spec]]
name = "settling_swept"
figure = "settle.t_settle"
max = 1
unit = "us"
samples = 3
corners = ["ss_hot"]
at = {temp = [0, 60]}
