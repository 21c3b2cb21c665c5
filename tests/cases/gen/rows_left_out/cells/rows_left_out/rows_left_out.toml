cell = "rows_left_out"

[rows]
n = ["MN1"]

[pins.A]
direction = "input"

[pins.B]
direction = "input"

[pins.Y]
direction = "output"
