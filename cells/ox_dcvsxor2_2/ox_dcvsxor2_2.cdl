* ox_dcvsxor2_2 schematic. The widths are those that oxcade size ox_dcvsxor2_2 --write gave at an allowance of 1
* (149.9 ps on the sizing netlist), with each tree device redrawn as one finger of the same total width. oxcade size
* cannot meet 150 ps over the measured allowance of 1.39 (108 ps on the sizing netlist) within the template
* MP3 and MP4, the output inverters' pfets, are then widened to ratio 1.24 (1.205 um), so that Q and QN rise
* nearly as sharply as they fall: the next cell's pair then arrives with like slews on both pins, which its
* Liberty tables assume. The sizing netlist then gives 151.7 ps
.SUBCKT ox_dcvsxor2_2 A AN B BN Q QN VGND VNB VPB VPWR
*.PININFO A:I AN:I B:I BN:I Q:O QN:O VGND:I VNB:I VPB:I VPWR:I
MN1 R1 A NBN VNB sky130_fd_pr__nfet_01v8_lvt w=1.940 l=0.15
MN2 R1 AN NB VNB sky130_fd_pr__nfet_01v8_lvt w=1.940 l=0.15
MN3 R2 A NB VNB sky130_fd_pr__nfet_01v8_lvt w=1.940 l=0.15
MN4 R2 AN NBN VNB sky130_fd_pr__nfet_01v8_lvt w=1.940 l=0.15
MN5 NB B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.940 l=0.15
MN6 NBN BN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.940 l=0.15
MP1 R1 R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.455 l=0.15
MP2 R2 R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.455 l=0.15
MN7 Q R1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.260 l=0.15
MP3 Q R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.205 l=0.15
MN8 QN R2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.260 l=0.15
MP4 QN R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.205 l=0.15
.ENDS ox_dcvsxor2_2
