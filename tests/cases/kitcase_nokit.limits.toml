# Limits that name a kit this machine does not have
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "slope_min"
figure = "dc.slope_min"
min = 45
unit = "mV/dec"
about = "least local slope of the column output, 500 pA to 50 nA"
samples = 40
