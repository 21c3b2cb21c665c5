# case_gap_open.toml with its single gap, met1 (3, 5), blocked too.
cell = "case_gap_closed"
expect_error = "cannot be routed: terminal 2 of 2 unreachable"
expect_error_net = "A"
columns = 7
tracks = 8
blocked = [
  [0, 3, 0], [0, 3, 1], [0, 3, 2], [0, 3, 3], [0, 3, 4], [0, 3, 5], [0, 3, 6], [0, 3, 7],
  [1, 3, 0], [1, 3, 1], [1, 3, 2], [1, 3, 3], [1, 3, 4], [1, 3, 5], [1, 3, 6], [1, 3, 7],
]
[[net]]
name = "A"
terminals = [[[0, 0, 2]], [[0, 6, 2]]]
