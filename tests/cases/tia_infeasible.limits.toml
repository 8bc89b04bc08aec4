# Front-end limits asking 2000 kHz, past the smallest feedback capacitor at the span's R_f
kind = "analog"
kit = "sky130"

# Operating range: VDD 1.62 to 1.98 V, junction -40 to 85 C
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

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "bandwidth"
figure = "tia_ac.f3db"
min = 2000
unit = "kHz"
about = "-3 dB bandwidth of the output, 10 nA DC, photodiode and 10 pF load"
samples = 40

# Rows with samples run at tt unless they name corners, so the same limits hold
# again with 40 samples at each extreme corner
[[spec]]
name = "bandwidth_extremes"
figure = "tia_ac.f3db"
min = 2000
unit = "kHz"
about = "-3 dB bandwidth of the output, 10 nA DC, photodiode and 10 pF load, extreme corners"
samples = 40
corners = ["ss_hot", "ss_cold", "ff_cold", "ff_hot"]
reason = "the same row at tt is bandwidth"

[[spec]]
name = "fpn_extremes"
figure = "tia_dc.vout_10n"
max = 8
unit = "mV"
about = "sigma of the output at 10 nA over mismatch, extreme corners"
samples = 40
statistic = "sigma"
corners = ["ss_hot", "ss_cold", "ff_cold", "ff_hot"]
reason = "the same row at tt is fpn"

[[spec]]
name = "peaking"
figure = "tia_ac.peaking"
max = 1
unit = "dB"
about = "closed-loop peaking above the low-frequency transimpedance"
at = {iph = ["500p", "10n", "50n"]}

[[spec]]
name = "linearity"
figure = "tia_dc.linearity_err"
max = 1
unit = "%"
about = "deviation from the best straight line, 500 pA to 50 nA, share of the output span"

[[spec]]
name = "fpn"
figure = "tia_dc.vout_10n"
max = 8
unit = "mV"
about = "sigma of the output at 10 nA over mismatch"
samples = 40
statistic = "sigma"

[[spec]]
name = "supply"
figure = "tia_supply.idd"
max = 10
unit = "uA"
about = "VDD current of the front-end and its bias, 50 nA input"
at = {vdd = 1.8}

[[spec]]
name = "predict_bandwidth"
figure = "tia_predict.bandwidth_err"
max = 25
unit = "%"
about = "sizing model against ngspice, -3 dB bandwidth"
at = {iph = ["500p", "10n", "50n"]}

# Stretch
[[spec]]
name = "offset"
figure = "tia_dc.vos"
max = 3
unit = "mV"
about = "sigma of the opamp input offset over mismatch"
samples = 40
statistic = "sigma"
stretch = true

[[spec]]
name = "noise"
figure = "tia_noise.vn_rms"
max = 300
unit = "uV"
about = "output noise, 1 to 10 kHz, 10 nA DC"
stretch = true
