cell = "many_fingers"

[pins.A]
column = 0
tracks = [5, 9]
direction = "input"

[pins.Y]
column = 3
tracks = [3, 12]
direction = "output"
