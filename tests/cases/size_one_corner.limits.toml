# Test case: one corner and two rows, so the model runs at a single point
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "settling"
figure = "settle.t_settle"
max = 50
unit = "us"
about = "select change to within 2 mV of final value"
samples = 40

[[spec]]
name = "area"
figure = "logpixel.area_um2"
max = 1600
unit = "um2"
about = "one pixel"
