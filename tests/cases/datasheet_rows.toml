[[spec]]
name = "resolution"
figure = "resolution.resolution_ns"
max = 160
unit = "ns"

[[spec]]
name = "resolution_low_cm"
figure = "resolution.resolution_ns"
max = 160
unit = "ns"

[[spec]]
name = "power"
figure = "column.power_uw"
max = 20
unit = "uW"

[[spec]]
name = "overload_low"
figure = "overload.input_min_v"
min = -0.3
unit = "V"

[[spec]]
name = "droop_signal_1"
figure = "column.droop_signal_mv_1"
stretch = true
unit = "mV"
