# Two faults between other tables
include = "signoff/column8.limits.toml"

[[fault]]
name = "first"
patch = "tests/faults/first.patch"
build = "make layout"
fails = "spec:fpn"

[spice]
include = ["signoff/column8.param"]

[[fault]]
name = "second"
patch = "tests/faults/second.patch"
fails = "spec:slope_min"
