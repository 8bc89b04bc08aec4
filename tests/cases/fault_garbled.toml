# A fault with a line that is not a quoted string
[[fault]]
name = "odd"
patch = tests/faults/odd.patch
