cell = "supply_pin"

[pins.A]
column = 0
tracks = [5, 9]
direction = "input"

[pins.Y]
column = 3
tracks = [3, 12]
direction = "output"

[pins.VPWR]
column = 1
tracks = [12, 14]
direction = "inout"
