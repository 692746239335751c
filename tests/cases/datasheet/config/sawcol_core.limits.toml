kind = "analog"

[[spec]]
name = "settle"
figure = "settle.error_mv"
max = 0.5
unit = "mV"
about = "Core settling"
