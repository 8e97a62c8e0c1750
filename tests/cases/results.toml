[[spec]]
name = "gain_error"
figure = "accuracy.gain_error_pct"
max = 3
unit = "%"

[[spec]]
name = "completed"
figure = "accuracy.completed"
min = 32

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 12
unit = "mV"
samples = 30
