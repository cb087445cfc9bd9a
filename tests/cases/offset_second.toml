# The offset bench beside a second reading of the same mismatch sample: the open-loop output difference
# with both inputs at VCMI, and the ac bench's gain
include = "signoff/ota.limits.toml"
name = "ota"

[vars]
netlist = "build/netlist/ota.spice"

[library]
cells = ["ota"]
schematic = "$netlist"

[[cell]]
name = "ota"
layout = ""
schematic = "$netlist"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "open_loop"
deck = "tests/cases/offset_open_loop.sp"
