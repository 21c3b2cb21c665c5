# A real cell's 16 tracks: met1 lacks tracks 0, 1, 14 and 15, li1 tracks 0
# and 15 are the VGND and VPWR rails, and net A owns its input contact strip
# at column 3, tracks 6-9. B would cross the li1 wall at column 2 on met1
# track 1 if met1 had it; it climbs to track 2 instead. Y crosses A's strip
# on met1.
cell = "case_rails"
columns = 6
tracks = 16
met1_off_tracks = [0, 1, 14, 15]
blocked = [[0, 2, 1], [0, 2, 2], [0, 2, 3], [0, 2, 4]]
[[owned]]
net = "VGND"
nodes = [[0, 0, 0], [0, 1, 0], [0, 2, 0], [0, 3, 0], [0, 4, 0], [0, 5, 0]]
[[owned]]
net = "VPWR"
nodes = [[0, 0, 15], [0, 1, 15], [0, 2, 15], [0, 3, 15], [0, 4, 15], [0, 5, 15]]
[[owned]]
net = "A"
nodes = [[0, 3, 6], [0, 3, 7], [0, 3, 8], [0, 3, 9]]
[[net]]
name = "VGND"
terminals = [
  [[0, 0, 0], [0, 1, 0], [0, 2, 0], [0, 3, 0], [0, 4, 0], [0, 5, 0]],
  [[0, 4, 3]],
]
[[net]]
name = "VPWR"
terminals = [
  [[0, 0, 15], [0, 1, 15], [0, 2, 15], [0, 3, 15], [0, 4, 15], [0, 5, 15]],
  [[0, 4, 12]],
]
[[net]]
name = "B"
terminals = [[[0, 0, 1]], [[0, 5, 1]]]
[[net]]
name = "Y"
terminals = [[[0, 1, 8]], [[0, 5, 8]]]
[[net]]
name = "A"
terminals = [[[0, 3, 6], [0, 3, 7], [0, 3, 8], [0, 3, 9]], [[0, 0, 13]]]
