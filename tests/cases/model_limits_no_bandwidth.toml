kind = "models"

[[spec]]
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 50
