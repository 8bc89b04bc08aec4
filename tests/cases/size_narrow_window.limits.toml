# Test case: slope_max at 60 mV/dec, too narrow a window for the temperature range alone
# Log pixel column slice, 8x1: specification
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

# Log response
[[spec]]
name = "slope_min"
figure = "dc.slope_min"
min = 45
unit = "mV/dec"
about = "least local slope of the column output, 500 pA to 50 nA"
samples = 40

[[spec]]
name = "slope_max"
figure = "dc.slope_max"
max = 60
unit = "mV/dec"
about = "greatest local slope of the column output, 500 pA to 50 nA"
samples = 40

# Bandwidth
[[spec]]
name = "bandwidth"
figure = "ac.f3db"
min = 20
unit = "kHz"
about = "-3 dB bandwidth at the column output, 10 nA DC, 10 pF column"
samples = 40

# Fixed-pattern noise
[[spec]]
name = "fpn"
figure = "dc.vout_10n"
max = 8
unit = "mV"
about = "sigma of the column output at 10 nA over mismatch"
samples = 40
statistic = "sigma"

# Read-out
[[spec]]
name = "settling"
figure = "settle.t_settle"
max = 50
unit = "us"
about = "select change to within 2 mV of final value, 10 pF column, both directions, 500 pA and 50 nA pixels"
samples = 40

[[spec]]
name = "supply"
figure = "supply.idd"
max = 10
unit = "uA"
about = "VDD current of the column, pixels and bias together, every pixel at 50 nA"
at = {vdd = 1.8}

[[spec]]
name = "area"
figure = "logpixel.area_um2"
max = 1600
unit = "um2"
about = "one pixel with its 20x20 um photodiode and guard ring"

# Rows with samples run at tt unless they name corners, so the same limits hold
# again with 40 samples at each extreme corner
[[spec]]
name = "slope_min_extremes"
figure = "dc.slope_min"
min = 45
unit = "mV/dec"
about = "least local slope of the column output, 500 pA to 50 nA, extreme corners"
samples = 40
corners = ["ss_hot", "ss_cold", "ff_cold", "ff_hot"]
reason = "the same row at tt is slope_min"

[[spec]]
name = "slope_max_extremes"
figure = "dc.slope_max"
max = 60
unit = "mV/dec"
about = "greatest local slope of the column output, 500 pA to 50 nA, extreme corners"
samples = 40
corners = ["ss_hot", "ss_cold", "ff_cold", "ff_hot"]
reason = "the same row at tt is slope_max"

[[spec]]
name = "bandwidth_extremes"
figure = "ac.f3db"
min = 20
unit = "kHz"
about = "-3 dB bandwidth at the column output, 10 nA DC, 10 pF column, extreme corners"
samples = 40
corners = ["ss_hot", "ss_cold", "ff_cold", "ff_hot"]
reason = "the same row at tt is bandwidth"

[[spec]]
name = "fpn_extremes"
figure = "dc.vout_10n"
max = 8
unit = "mV"
about = "sigma of the column output at 10 nA over mismatch, extreme corners"
samples = 40
statistic = "sigma"
corners = ["ss_hot", "ss_cold", "ff_cold", "ff_hot"]
reason = "the same row at tt is fpn"

[[spec]]
name = "settling_extremes"
figure = "settle.t_settle"
max = 50
unit = "us"
about = "select change to within 2 mV of final value, 10 pF column, both directions, 500 pA and 50 nA pixels, extreme corners"
samples = 40
corners = ["ss_hot", "ss_cold", "ff_cold", "ff_hot"]
reason = "the same row at tt is settling"

# Settling is slowest inside the temperature range once the pocket junction is in,
# so the slow process at the low supply is held at four inner temperatures too
[[spec]]
name = "settling_midrange"
figure = "settle.t_settle"
max = 50
unit = "us"
about = "select change to within 2 mV of final value, slow process at 1.62 V, 0 to 60 C"
samples = 40
corners = ["ss_hot"]
at = {temp = [0, 27, 45, 60]}
reason = "the slow process at the low supply, swept over inner temperatures"

# Agreement of the sizing model with simulation
[[spec]]
name = "predict_slope"
figure = "predict.slope_err"
max = 25
unit = "%"
about = "sizing model against ngspice, local slope"
at = {iph = ["500p", "10n", "50n"]}

[[spec]]
name = "predict_bandwidth"
figure = "predict.bandwidth_err"
max = 25
unit = "%"
about = "sizing model against ngspice, -3 dB bandwidth"
at = {iph = ["500p", "10n", "50n"]}

# Array scan
[[spec]]
name = "scan_windows"
figure = "scan.windows"
min = 16
unit = "windows"
about = "dwell windows judged, two full scans of eight addresses"

[[spec]]
name = "scan_missed"
figure = "scan.missed"
max = 0
unit = "windows"
about = "dwell windows whose strongest tone is not the addressed pixel's own"

# Behavioural view
[[spec]]
name = "model_vout"
figure = "vamodel.vout_err"
max = 10
unit = "mV"
about = "Verilog-A model against the transistor netlist, DC output"
at = {iph = ["500p", "10n", "50n"]}
corners = ["tt"]
reason = "the behavioural view is a typical-corner model"

[[spec]]
name = "model_bandwidth"
figure = "vamodel.bandwidth_err"
max = 10
unit = "%"
about = "Verilog-A model against the transistor netlist, -3 dB bandwidth"
at = {iph = ["500p", "10n", "50n"]}
corners = ["tt"]
reason = "the behavioural view is a typical-corner model"

# Stretch
[[spec]]
name = "noise"
figure = "noise.vn_rms"
max = 300
unit = "uV"
about = "output noise, 1 to 10 kHz"
at = {iph = ["500p", "10n", "50n"]}
stretch = true

[[spec]]
name = "psrr"
figure = "psrr.psrr_1k"
min = 30
unit = "dB"
about = "VDD to column output at 1 kHz"
at = {iph = ["500p", "10n", "50n"]}
stretch = true
