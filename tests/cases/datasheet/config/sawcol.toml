include = "signoff/sawcol.limits.toml"

[spice]
options = "gmin=1e-15"

[[bench]]
name = "switch"
deck = "benches/switch.sp"

[[spec]]
name = "switch"
figure = "switch.ron_mid_kohm"
max = 8.0
unit = "kOhm"
about = "Switch on-resistance"

[[spec]]
name = "inl_swing_low"
figure = "inl.swing_min_mv"
min = -1.0
max = 1.0
unit = "mV"
about = "INL bench: lowest swing"

[[spec]]
name = "seq_route"
figure = "seq_flow.route_violations"
max = 0
about = "Routing violations"
