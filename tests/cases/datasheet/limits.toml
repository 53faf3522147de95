# rows of a made-up channel for the datasheet table's tests
[[spec]]
name = "gain"
figure = "gain.gain"
min = 67.9
max = 72.1
unit = "V/V"

[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 20
unit = "uV rms"

[[spec]]
name = "noise_stretch"
figure = "noise.vn_uv"
max = 10
stretch = true
unit = "uV rms"

[[spec]]
name = "offset"
figure = "offset.vos_uv"
samples = 30
statistic = "3sigma"
min = -300
max = 300
unit = "uV"

[[spec]]
name = "model_gain"
figure = "model.gain_err_pct"
max = 1
unit = "%"
