cell = "unknown_poly_contact"

[pins.A]
column = 0
tracks = [5, 9]
direction = "input"

[pins.Y]
column = 3
tracks = [3, 12]
direction = "output"

[poly_contacts]
B = 1
