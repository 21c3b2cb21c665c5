cell = "inv_chain"
function = "Y = A"

[pins.A]
column = 0
tracks = [5, 9]
direction = "input"

[pins.Y]
column = 5
tracks = [3, 12]
direction = "output"
