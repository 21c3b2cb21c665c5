# A terminal node one column past the grid's edge is the router's error
# for that net, not a panic.
cell = "case_off_grid"
expect_error = "terminal 2 node li1 col 6 track 2 is off the 6 x 4 grid"
expect_error_net = "B"
columns = 6
tracks = 4
[[net]]
name = "B"
terminals = [[[0, 0, 2]], [[0, 6, 2]]]
