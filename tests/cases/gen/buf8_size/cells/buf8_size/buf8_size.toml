cell = "buf8_size"
function = "X = A"

[pins.A]
direction = "input"

[pins.X]
direction = "output"
