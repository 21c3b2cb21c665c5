# Three nets across a full li1 wall at column 3, routed in this order.
# A takes track 4 with vias at (2, 4) and (4, 4). B would cross on track 5,
# but A's vias keep vias off (2, 5) and (4, 5), so B steps to track 6 first.
# C must then go around both.
cell = "case_order"
columns = 7
tracks = 8
blocked = [
  [0, 3, 0], [0, 3, 1], [0, 3, 2], [0, 3, 3], [0, 3, 4], [0, 3, 5], [0, 3, 6], [0, 3, 7],
]
[[net]]
name = "A"
terminals = [[[0, 2, 4]], [[0, 4, 4]]]
[[net]]
name = "B"
terminals = [[[0, 2, 5]], [[0, 4, 5]]]
[[net]]
name = "C"
terminals = [[[0, 0, 4]], [[0, 6, 4]]]
