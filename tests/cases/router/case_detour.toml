# A li1 wall at column 2 with a gap at tracks 6-7 (met1 closed there) forces
# a detour upwards on li1; a full li1 wall at column 5 forces a via up to
# met1 and back down, crossing where met1 is open (tracks 4-7).
cell = "case_detour"
columns = 8
tracks = 8
blocked = [
  [0, 2, 0], [0, 2, 1], [0, 2, 2], [0, 2, 3], [0, 2, 4], [0, 2, 5],
  [1, 2, 0], [1, 2, 1], [1, 2, 2], [1, 2, 3], [1, 2, 4], [1, 2, 5], [1, 2, 6], [1, 2, 7],
  [0, 5, 0], [0, 5, 1], [0, 5, 2], [0, 5, 3], [0, 5, 4], [0, 5, 5], [0, 5, 6], [0, 5, 7],
  [1, 5, 0], [1, 5, 1], [1, 5, 2], [1, 5, 3],
]
[[net]]
name = "A"
terminals = [[[0, 0, 3]], [[0, 7, 3]]]
