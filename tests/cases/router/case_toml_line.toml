# Not valid TOML: `columns` is given twice, and the second one begins line
# 7. The error must name line 7, not the line above it. The test harnesses
# hold this case's expected error, since the file cannot be read for it.
cell = "case_toml_line"
columns = 6
tracks = 8
columns = 7
[[net]]
name = "A"
terminals = [[[0, 0, 1]], [[0, 5, 6]]]
