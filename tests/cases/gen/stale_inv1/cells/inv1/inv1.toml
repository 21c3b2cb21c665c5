cell = "inv1"
columns = "wide"
[pins.A]
column = 0
tracks = [5, 9]
direction = "input"
[pins.Y]
column = 3
tracks = [4, 12]
direction = "output"
