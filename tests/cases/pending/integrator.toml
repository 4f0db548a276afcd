# A small analog configuration for the pending list's tests: one cell drawn in
# a file that is absent here, one with no layout yet, one bench, one fault.
kind = "analog"
kit = "sky130"

[library]
cells = ["cfb_array", "ota"]

[[cell]]
name = "cfb_array"
layout = "build/gds/cfb_array.gds"

[[cell]]
name = "ota"
layout = ""

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[fault]]
patch = "tests/faults/guard_ring_removed.patch"
fails = "drc:cfb_array"
