cell = "rows_twice"

[rows]
n = ["MN1", "MN1"]

[pins.A]
direction = "input"

[pins.B]
direction = "input"

[pins.Y]
direction = "output"
