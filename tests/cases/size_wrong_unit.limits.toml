# Test case: a bandwidth row in Hz, where the model predicts kHz
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "bandwidth"
figure = "ac.f3db"
min = 20000
unit = "Hz"
about = "-3 dB bandwidth at 10 nA"
samples = 40
