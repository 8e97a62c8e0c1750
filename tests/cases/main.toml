[[spec]]
name = "accuracy_spread"
figure = "accuracy.spread_lsb"
max = 1
unit = "LSB"

[[spec]]
name = "range_spread"
figure = "range.spread_lsb"
max = 1
unit = "LSB"
corners = ["ss_cold", "ff_hot"]

[[spec]]
name = "gain_error"
figure = "accuracy.gain_error_pct"
max = 3
unit = "%"

[[spec]]
name = "range_gain_error"
figure = "range.gain_error_pct"
max = 3
unit = "%"
corners = ["ss_cold", "ff_hot"]

[[spec]]
name = "settling"
figure = "settling.error_mv"
max = 0.98
unit = "mV"

[[spec]]
name = "settling_long_track"
figure = "settling_long_track.error_mv"
max = 0.98
unit = "mV"
corners = ["ff_hot"]

[[spec]]
name = "settling_range"
figure = "settling_range.error_mv"
max = 0.98
unit = "mV"
corners = ["ss_hot"]

[[spec]]
name = "last_bit"
figure = "accuracy.last_bit_ns"
max = 170
unit = "ns"
corners = ["ss_cold", "ss_hot"]

[[spec]]
name = "power"
figure = "accuracy.power_uw"
max = 160
unit = "uW"
corners = ["tt"]

[[spec]]
name = "range_power"
figure = "range.power_uw"
max = 45
unit = "uW"
corners = ["tt"]

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 12
unit = "mV"
samples = 3

[[spec]]
name = "comparator_noise"
figure = "noise.vn_mv"
max = 0.5
unit = "mV rms"
stretch = true

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 56
unit = "dB"

[[spec]]
name = "sndr_range"
figure = "model.sndr_range_db"
min = 56
unit = "dB"

[[spec]]
name = "switch_ron"
figure = "switch.ron_ohm"
max = 200
unit = "ohm"
corners = ["ss_cold", "ss_hot"]

[[spec]]
name = "switch_ron_range"
figure = "switch.ron_long_track_ohm"
max = 200
unit = "ohm"
corners = ["ss_hot"]

[[spec]]
name = "transfer"
figure = "transfer.inl_lsb"
max = 2
unit = "LSB"
corners = ["tt"]

[[spec]]
name = "agreement"
figure = "accuracy.model_error_lsb"
max = 1
unit = "LSB"

[[spec]]
name = "model_transition"
figure = "accuracy.model_transition_lsb"
max = 0.25
unit = "LSB"
