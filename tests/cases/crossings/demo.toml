kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -10

[[corner]]
name = "ss_bcs_cold"
process = "ss"
vdd = 1.08
temp = -10
res = "bcs"

[[corner]]
name = "ff_wcs_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"

[[bench]]
name = "amp"
deck = "amp.sp"

[[bench]]
name = "cmp"
deck = "cmp.sp"

[[bench]]
name = "logic"
command = "bash tb/run.sh"
no_corners = "the logic runs in Icarus"

[[spec]]
name = "gain"
figure = "amp.gain_db"
max = 10
unit = "dB"
about = "Gain |A| at 4 GHz"

[[spec]]
name = "reach"
figure = "amp.reach_db"
max = -10
unit = "dB"
stretch = true
about = "Reach to 10 GHz (stretch)"

[[spec]]
name = "settle"
figure = "amp.settle_ns"
max = 300
unit = "ns"
about = "Settling"

[[spec]]
name = "offset"
figure = "cmp.offset_mv"
min = -8
max = 8
unit = "mV"
samples = 10
about = "Offset of every sample"

[[spec]]
name = "offset_sigma"
figure = "cmp.offset_mv"
statistic = "sigma"
samples = 30
max = 1
unit = "mV"
about = "Offset, sigma over samples"

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic runs in Icarus, where no corner applies"
about = "Failed checks"
