kind = "models"

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_m10C_1v62"
process = "ss"
vdd = 1.62
temp = -10

[[corner]]
name = "ff_85C_1v98"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "function"
figure = "column.cds_error_mv"
max = 2.0
unit = "mV"
about = "Whole column: |Vout - (Vreset - Vsig)|"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -3.0
max = 3.0
unit = "mV"
samples = 30
statistic = "3sigma"
about = "Residual output offset"

[[spec]]
name = "settle_100k"
figure = "settle.error_100k_mv"
max = 0.5
unit = "mV"
stretch = true
about = "Settling at 100 kHz (stretch)"

[[spec]]
name = "model"
figure = "model.agree_mv"
max = 1.0
unit = "mV"
corners = ["tt_27C_1v80"]
about = "Model against transistors"
