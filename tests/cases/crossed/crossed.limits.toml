# Limits of the crossed-table tests
kind = "models"
kit = "sky130"

[[corner]]
name = "hot"
process = "ss"
vdd = 1.71
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "cold"
process = "fs"
vdd = 1.71
temp = -40

[[spec]]
name = "settle"
figure = "step.settle_mv"
max = 1.0
unit = "mV"
about = "settling error"

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "phase margin"

[[spec]]
name = "noise_stretch"
figure = "noise.noise_uv"
max = 150
unit = "uV"
stretch = true
about = "noise, stretch goal"

[[spec]]
name = "threshold"
figure = "threshold.error_mv"
max = 50
unit = "mV"
samples = 3
corners = ["hot", "cold"]
about = "threshold error"
