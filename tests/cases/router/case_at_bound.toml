# The largest grid taken, 1024 columns by 64 tracks, corner to corner from
# li1 to met1: 1023 + 63 steps and one via.
cell = "case_at_bound"
columns = 1024
tracks = 64
[[net]]
name = "A"
terminals = [[[0, 0, 0]], [[1, 1023, 63]]]
