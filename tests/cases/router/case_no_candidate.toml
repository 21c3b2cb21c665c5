# Every candidate of A's terminal 2 is passed over: li1 (3, 2) is blocked and
# li1 (3, 3) is owned by net B. With none left the net fails, and the error
# names each candidate and what keeps A off it.
cell = "case_no_candidate"
expect_error = "cannot be routed: terminal 2 has no node the net may use: li1 col 3 track 2 is blocked, li1 col 3 track 3 is taken by net B"
expect_error_net = "A"
columns = 5
tracks = 5
blocked = [[0, 3, 2]]
[[owned]]
net = "B"
nodes = [[0, 3, 3]]
[[net]]
name = "A"
terminals = [[[0, 0, 2]], [[0, 3, 2], [0, 3, 3]]]
