# small limits for the datasheet generator's tests

kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { res_scale = 1.0, cap_scale = 1.0, wire_scale = 1 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125
params = { res_scale = 1.15, cap_scale = 1.15, wire_scale = 1 }

[[spec]]
name = "gain"
figure = "front.gain_db"
min = 10
unit = "dB"
about = "gain at 8 GHz (schematic)"

[[spec]]
name = "noise"
figure = "front.noise_mv"
max = 2
unit = "mV"
about = "noise at the outputs (model)"

[[spec]]
name = "gain_wired"
figure = "front.gain_db"
min = 10
unit = "dB"
about = "gain with doubled wire loads (schematic, layout estimate)"
corners = ["ss_hot"]
reason = "the slow corner"
at = { wire_scale = 2 }

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
unit = "ns"
about = "setup slack of the routed logic (layout)"
corners = ["tt"]
reason = "the flow times its own corners"

[[spec]]
name = "offset_before"
figure = "front.offset_mv"
stretch = true
unit = "mV"
about = "offset before trim (schematic)"

[[spec]]
name = "gain_stretch"
figure = "front.gain_db"
min = 13
stretch = true
unit = "dB"
about = "gain at 8 GHz"
corners = ["tt"]
reason = "a stretch at the typical corner"
