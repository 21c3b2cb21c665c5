cell = "buf"
[pins.A]
column = 0
tracks = [5, 9]
direction = "input"
[pins.X]
column = 5
tracks = [4, 12]
direction = "output"
