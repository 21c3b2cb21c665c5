# A wall across column 3 on both layers with one gap: met1 (3, 5). The net
# fits only through it. case_gap_closed.toml is the same with the gap shut.
cell = "case_gap_open"
columns = 7
tracks = 8
blocked = [
  [0, 3, 0], [0, 3, 1], [0, 3, 2], [0, 3, 3], [0, 3, 4], [0, 3, 5], [0, 3, 6], [0, 3, 7],
  [1, 3, 0], [1, 3, 1], [1, 3, 2], [1, 3, 3], [1, 3, 4], [1, 3, 6], [1, 3, 7],
]
[[net]]
name = "A"
terminals = [[[0, 0, 2]], [[0, 6, 2]]]
