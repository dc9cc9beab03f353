include = "signoff/demo.limits.toml"

[[spec]]
name = "ratio"
figure = "noise.ratio"
min = 0.5
max = 2
about = "schematic: estimate over window estimate"

[[spec]]
name = "leakage"
figure = "flow.leakage_ua"
unit = "uA"
stretch = true
about = "logic: leakage, reported"

[[spec]]
name = "absent"
figure = "absent.value"
max = 1
about = "schematic: row with no run"
