cell = "negative_track"

[pins.A]
column = 0
tracks = [-1, 9]
direction = "input"

[pins.Y]
column = 3
tracks = [3, 12]
direction = "output"
