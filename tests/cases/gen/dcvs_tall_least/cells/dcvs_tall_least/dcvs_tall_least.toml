cell = "dcvs_tall_least"
function = "Q = (A & BN) | (AN & B), QN = (A & B) | (AN & BN)"

[pins.A]
direction = "input"

[pins.AN]
direction = "input"

[pins.B]
direction = "input"

[pins.BN]
direction = "input"

[pins.Q]
direction = "output"

[pins.QN]
direction = "output"
