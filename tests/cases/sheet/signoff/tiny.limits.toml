# tiny: a two-corner configuration for the datasheet generator's tests
kind = "models"
kit = "sky130"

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

[[spec]]
name = "function"
figure = "burst.swing_pct"
min = 95
unit = "%"
about = "smallest plateau of the burst"

[[spec]]
name = "edge_time"
figure = "burst.edge_max_ns"
max = 15
unit = "ns"
about = "longest rail-zero edge"

[[spec]]
name = "model_agreement"
figure = "model.edge_err_pct"
max = 15
unit = "%"
about = "edge-time error of the model"
