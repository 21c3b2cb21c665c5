* xor_half_tree: generator case, the library's xor with MN4 at half the width of the other tree devices
.SUBCKT xor_half_tree A AN B BN Q QN VGND VNB VPB VPWR
MN1 R1 A NBN VNB sky130_fd_pr__nfet_01v8_lvt w=1.940 l=0.15
MN2 R1 AN NB VNB sky130_fd_pr__nfet_01v8_lvt w=1.940 l=0.15
MN3 R2 A NB VNB sky130_fd_pr__nfet_01v8_lvt w=1.940 l=0.15
MN4 R2 AN NBN VNB sky130_fd_pr__nfet_01v8_lvt w=0.970 l=0.15
MN5 NB B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.940 l=0.15
MN6 NBN BN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.940 l=0.15
MP1 R1 R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.455 l=0.15
MP2 R2 R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.455 l=0.15
MN7 Q R1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.260 l=0.15
MP3 Q R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.815 l=0.15
MN8 QN R2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.260 l=0.15
MP4 QN R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.815 l=0.15
.ENDS xor_half_tree
