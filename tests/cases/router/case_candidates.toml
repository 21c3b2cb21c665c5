# Candidates that a net cannot use are passed over, and the terminal is
# reached at one of the others. B routes first, straight up column 4, and
# takes li1 (4, 3). Net A's terminal 0 has li1 (1, 2) blocked, so only
# li1 (1, 3) seeds its tree. Each later terminal's nearer candidate is out
# of reach: li1 (2, 4) is owned by net C and li1 (4, 3) is B's by then. A
# goes down to li1 (2, 0) and over B's wire on met1 to li1 (7, 3).
cell = "case_candidates"
columns = 8
tracks = 6
blocked = [[0, 1, 2]]
[[owned]]
net = "C"
nodes = [[0, 2, 4]]
[[net]]
name = "B"
terminals = [[[0, 4, 0]], [[0, 4, 5]]]
[[net]]
name = "A"
terminals = [
  [[0, 1, 2], [0, 1, 3]],
  [[0, 4, 3], [0, 7, 3]],
  [[0, 2, 4], [0, 2, 0]],
]
