# oxcade 16-track template on sky130, lengths in um
kit = "sky130"
name = "sky130_ox16"

[template]
height = 8.16
tracks = 16
track_pitch = 0.34
first_track = 0.17
site = "ox16site"
site_width = 0.46
column_pitch = 0.46
first_column = 0.23
rail_width = 0.96
well_edge = 2.72
# the n-well reaches past the cell's sides, so that a tap at the end of a row is enclosed
nwell_overhang = 0.19
# nsdm (and lvtn over an n row) reach this far past the bottom edge and psdm past the top edge,
# so that mirrored rows share one implant along each rail whatever cells meet there
implant_band = 0.19
# li1 tracks that touch the li1 rails, and met1 tracks that touch the met1 rails
li1_rail_tracks = [0, 15]
met1_off_tracks = [0, 1, 14, 15]
# gates of one net are joined by a poly bar on this track between the rows
poly_track = 7
power = "VPWR"
ground = "VGND"
nwell_pin = "VPB"
substrate_pin = "VNB"

# at the stated point every output carries this load for each unit of a cell's drive
[stated]
load_per_drive_ff = 5
# the views time each output from the later pin of a dual-rail pair, and hold while the two pins
# cross VDD/2 at most this far apart, either one first
pair_skew_ps = 50

[devices]
nmos = "sky130_fd_pr__nfet_01v8_lvt"
pmos = "sky130_fd_pr__pfet_01v8"
length = 0.15
min_width = 0.42

# GDS layer and datatype of everything we write
[layers]
nwell = [64, 20]
nwell_label = [64, 5]
nwell_pin = [64, 16]
pwell_label = [64, 59]
pwell_pin = [122, 16]
diff = [65, 20]
tap = [65, 44]
poly = [66, 20]
licon = [66, 44]
npc = [95, 20]
li1 = [67, 20]
li1_label = [67, 5]
li1_pin = [67, 16]
mcon = [67, 44]
met1 = [68, 20]
met1_label = [68, 5]
met1_pin = [68, 16]
nsdm = [93, 44]
psdm = [94, 20]
lvtn = [125, 44]
areaid_sc = [81, 4]
boundary = [235, 4]

# Magic types of the drawn shapes, in sky130A.tech
[magic]
ndiff = "ndiff"
pdiff = "pdiff"
ngate = "nfetlvt"
pgate = "pfet"
ndiffc = "ndiffc"
pdiffc = "pdiffc"
ntap = "nsubdiff"
ptap = "psubdiff"
ntapc = "nsubdiffcont"
ptapc = "psubdiffcont"
poly = "poly"
polyc = "polycont"
li1 = "locali"
mcon = "viali"
met1 = "metal1"
nwell = "nwell"
pwell = "pwell"

# Kit rule values used by the generator, under the kit's rule names
[rules]
"nwell.1" = 0.84
"difftap.1" = 0.15
"difftap.3" = 0.27
"difftap.8" = 0.18
"difftap.9" = 0.34
"difftap.10" = 0.18
"difftap.11" = 0.13
"poly.1a" = 0.15
"poly.2" = 0.21
"poly.4" = 0.075
"poly.7" = 0.25
"poly.8" = 0.13
"licon.1" = 0.17
"licon.2" = 0.17
"licon.4" = 0.09
"licon.5a" = 0.04
"licon.5c" = 0.06
"licon.7" = 0.12
"licon.8" = 0.05
"licon.8a" = 0.08
"licon.9" = 0.11
"licon.11" = 0.055
"licon.14" = 0.19
"licon.15" = 0.1
"npc.1" = 0.27
"npc.2" = 0.27
"nsd.5a" = 0.125
"psd.5a" = 0.125
"nsd.1" = 0.38
"psd.1" = 0.38
"lvtn.1a" = 0.38
"lvtn.2" = 0.38
"li.1" = 0.17
"li.3" = 0.17
"li.5" = 0.08
"ct.1" = 0.17
"ct.2" = 0.19
"m1.1" = 0.14
"m1.2" = 0.14
"m1.4" = 0.03
"m1.5" = 0.06

# Kit area rules, in um^2
[areas]
"li.6" = 0.0561
"m1.6" = 0.083
