cell = "walled_pin"
function = "Y = !A"
# at this width both rows start at column 1, where VGND runs down to the rail and closes the
# way out of the pin on track 1
columns = 5

[pins.A]
column = 0
tracks = [1, 1]
direction = "input"

[pins.Y]
column = 0
tracks = [2, 14]
direction = "output"
