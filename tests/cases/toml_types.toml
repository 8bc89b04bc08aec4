# Every TOML type the limits and fault files use, with two dates
title = "braces {like} these and \"quotes\""
count = 40
scale = 0.999
negative = -40
stretch = true
unit = "µA"
day = 2024-03-01
stamp = 2024-03-01T12:30:00Z

[window]
low = 1.62
high = 1.98

[[row]]
name = "first"
at = { temp = [0, 27] }

[[row]]
name = "second"
