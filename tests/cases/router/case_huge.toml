# 65536 columns by 65536 tracks once wrapped the node count to nothing and
# panicked on the first index. The case must fail on the column bound.
cell = "case_huge"
expect_error = "key `columns` = 65536 is over the bound of 1024"
columns = 65536
tracks = 65536
[[net]]
name = "A"
terminals = [[[0, 0, 0]], [[0, 65535, 65535]]]
