kind = "models"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 1.0
max = 2.2
unit = "MHz"

[[spec]]
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 50
unit = "deg"
