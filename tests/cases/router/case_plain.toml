# Router case format (every file in this folder uses it).
#
#   cell             name used in error messages (string)
#   columns, tracks  grid size, at most 1024 columns and 64 tracks; column c
#                    is at x = 0.23 + 0.46*c um, track t at y = 0.17 + 0.34*t um
#   met1_off_tracks  tracks that met1 does not have (optional)
#   blocked          nodes blocked for every net (optional)
#   [[owned]]        net = "N", nodes = [...]: nodes only net N may use
#   [[net]]          name = "N", terminals = [terminal, ...], routed in file
#                    order; a terminal is a list of candidate nodes, any one
#                    of which connects it; terminal 0 seeds the net's tree
#   expect_error     text the router's error must contain; the case must fail
#   expect_error_net the net the error must name, for an error of one net
#
# A node is [layer, col, track], layer 0 = li1 and 1 = met1. Every step to a
# neighbouring column or track costs 1, and so does an mcon via between the
# layers at the same (col, track). A candidate that is blocked, owned by
# another net or taken by an earlier net is passed over, and the net fails
# only when a terminal has none left. A node off the grid, or on a met1 track
# the grid lacks, fails the net outright.
#
# Plain: one two-terminal net across an empty grid: 5 columns + 5 tracks.
cell = "case_plain"
columns = 6
tracks = 8
[[net]]
name = "A"
terminals = [[[0, 0, 1]], [[0, 5, 6]]]
