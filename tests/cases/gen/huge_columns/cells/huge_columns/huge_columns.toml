cell = "huge_columns"
columns = 100000000

[pins.A]
column = 0
tracks = [5, 9]
direction = "input"

[pins.Y]
column = 3
tracks = [3, 12]
direction = "output"
