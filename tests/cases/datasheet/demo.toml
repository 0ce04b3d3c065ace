include = "demo.limits.toml"

[[cell]]
name = "rfcore"
layout = "rfcore.gds"

[[bench]]
name = "amp"
deck = "amp.sp"

[[bench]]
name = "cmp"
deck = "cmp.sp"

[[bench]]
name = "model"
command = "python3 -m lundet.modelbench"
cell = ["rfcore", "opamp"]

[[spec]]
name = "tap"
figure = "amp.tap"
min = 0.42
about = "A row of the configuration itself, listed after the included ones"
