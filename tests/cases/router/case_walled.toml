# Net Y's second terminal, li1 (3, 3), is walled in on li1 and its met1 node
# is blocked, so no via can reach it either. A routes first and fine; the
# call still fails as a whole.
cell = "case_walled"
expect_error = "cannot be routed: terminal 2 of 2 unreachable"
expect_error_net = "Y"
columns = 6
tracks = 6
blocked = [[0, 2, 3], [0, 4, 3], [0, 3, 2], [0, 3, 4], [1, 3, 3]]
[[net]]
name = "A"
terminals = [[[0, 0, 0]], [[0, 5, 0]]]
[[net]]
name = "Y"
terminals = [[[0, 0, 5]], [[0, 3, 3]]]
