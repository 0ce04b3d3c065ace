kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -10

[[spec]]
name = "gain"
figure = "amp.gain_db"
max = 10
unit = "dB"
about = "Gain, a max that is met"

[[spec]]
name = "noise"
figure = "amp.noise_mv"
max = 5
unit = "mV"
about = "Noise, a max that is missed at slow"

[[spec]]
name = "rise"
figure = "amp.rise_mv"
min = 12
unit = "mV"
about = "Rise, a min"

[[spec]]
name = "offset_sigma"
figure = "cmp.offset_mv"
statistic = "sigma"
samples = 3
max = 1
unit = "mV"
about = "Offset, sigma over three samples at the typical corner"

[[spec]]
name = "offset"
figure = "cmp.offset_mv"
min = -8
max = 8
unit = "mV"
samples = 3
corners = ["tt", "slow"]
about = "Offset of every sample, within a window"

[[spec]]
name = "error"
figure = "model.error_db"
max = 0.5
unit = "dB"
about = "Model error, missed and pending"

[[spec]]
name = "error_wide"
figure = "model.error_wide_db"
max = 0.5
unit = "dB"
stretch = true
about = "Model error over a wider span, missed (stretch)"

[[spec]]
name = "error_deep"
figure = "model.error_deep_db"
max = 0.5
unit = "dB"
stretch = true
about = "Model error further down, not measured at slow (stretch)"

[[spec]]
name = "settle"
figure = "amp.settle_ns"
max = 300
unit = "ns"
about = "Settling, not measured at slow"
