cell = "inv3"
[pins.A]
column = 0
tracks = [5, 9]
direction = "input"
[pins.Y]
column = 2
tracks = [3, 13]
direction = "output"
