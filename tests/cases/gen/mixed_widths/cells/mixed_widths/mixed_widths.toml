cell = "mixed_widths"
function = "Y = !A, Z = !B"

[pins.A]
column = 0
tracks = [5, 9]
direction = "input"

[pins.B]
column = 6
tracks = [5, 9]
direction = "input"

[pins.Y]
column = 2
tracks = [4, 11]
direction = "output"

[pins.Z]
column = 5
tracks = [4, 11]
direction = "output"
