# small project configuration for the datasheet generator's tests
include = "datasheet_limits.toml"

[[spec]]
name = "swing"
figure = "latch.swing_mv"
min = 270
max = 330
unit = "mV"
about = "held swing with fast passives (schematic)"
corners = ["ss_hot"]
reason = "the crossing of fast passives with slow transistors"
at = { res_scale = 0.85, cap_scale = 0.85 }
