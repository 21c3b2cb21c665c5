# One track past the bound of 64.
cell = "case_tracks_past"
expect_error = "key `tracks` = 65 is over the bound of 64"
columns = 6
tracks = 65
[[net]]
name = "A"
terminals = [[[0, 0, 0]], [[0, 5, 64]]]
