* nand3: generator case, a three-high series stack under three parallel pull-ups
.SUBCKT nand3 A B C VGND VNB VPB VPWR Y
MN1 Y A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MN2 N1 B N2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MN3 N2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS nand3
