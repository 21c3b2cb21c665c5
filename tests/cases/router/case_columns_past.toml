# One column past the bound of 1024. case_at_bound.toml is the largest grid
# taken.
cell = "case_columns_past"
expect_error = "key `columns` = 1025 is over the bound of 1024"
columns = 1025
tracks = 16
[[net]]
name = "A"
terminals = [[[0, 0, 0]], [[0, 1024, 15]]]
