cell = "min_width"
function = "Y = !A"

[pins.A]
column = 0
tracks = [5, 9]
direction = "input"

[pins.Y]
column = 2
tracks = [4, 13]
direction = "output"
