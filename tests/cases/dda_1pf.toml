include = "tests/cases/dda_1pf.limits.toml"

[library]
cells = ["dda"]
layout = ""
schematic = "build/cases/dda_1pf.spice"

[[cell]]
name = "dda"
ports = "vpp vpn vnp vnn out ibias vdd vss"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "op"
deck = "benches/op.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "cmrr"
deck = "benches/cmrr.sp"
