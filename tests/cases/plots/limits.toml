kind = "models"

[[spec]]
name = "noise"
figure = "noise.vn_in_uv"
max = 300.0
unit = "uV"
about = "Input-referred noise"

[[spec]]
name = "noise_stretch"
figure = "noise.vn_in_uv"
max = 200.0
unit = "uV"
stretch = true
about = "Input-referred noise (stretch)"

[[spec]]
name = "idd_fast"
figure = "idd.fast_ua"
max = 25.0
about = "Supply current"
