# One net with five terminals: terminal 0 is a contact strip of three
# nodes, terminal 2 a pair, terminal 3 on met1, and terminal 4 overlaps the
# strip, so it connects at length 0. A few obstacles sit in between.
cell = "case_multi"
columns = 8
tracks = 8
blocked = [[0, 3, 3], [0, 3, 4], [0, 4, 4], [1, 4, 4], [0, 5, 2], [0, 5, 1]]
[[net]]
name = "Y"
terminals = [
  [[0, 1, 2], [0, 1, 3], [0, 1, 4]],
  [[0, 6, 1]],
  [[0, 4, 6], [0, 5, 6]],
  [[1, 3, 5]],
  [[0, 1, 4], [0, 1, 5]],
]
