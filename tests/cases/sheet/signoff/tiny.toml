include = "signoff/tiny.limits.toml"

[[bench]]
name = "burst"
deck = "benches/burst.sp"

[[spec]]
name = "burst_rate"
figure = "burst.burst_mhz"
min = 7.45
max = 7.55
unit = "MHz"
about = "output pulse rate"

[[spec]]
name = "well_charge"
figure = "burst.well_charge_pc"
max = 1
unit = "pC"
about = "p-well junction charge | per cycle"
