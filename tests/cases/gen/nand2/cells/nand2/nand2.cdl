* nand2: generator case with a series stack of two gate nets
.SUBCKT nand2 A B VGND VNB VPB VPWR Y
MN1 Y A M VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MN2 M B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS nand2
