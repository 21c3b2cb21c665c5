cell = "garbled_source"
function = "Y = !A"

[pins.A]
column = "zero"
tracks = [5, 9]
direction = "input"

[pins.Y]
column = 2
tracks = [4, 13]
direction = "output"
