cell = "dcvs_mux2"
function = "Q = S ? A1 : A0, QN = !Q"

[pins.A0]
direction = "input"

[pins.A0N]
direction = "input"

[pins.A1]
direction = "input"

[pins.A1N]
direction = "input"

[pins.S]
direction = "input"

[pins.SN]
direction = "input"

[pins.Q]
direction = "output"

[pins.QN]
direction = "output"
