cell = "walled_pin"
function = "Y = !A"

[pins.A]
column = 0
tracks = [1, 1]
direction = "input"

[pins.Y]
column = 0
tracks = [2, 14]
direction = "output"
