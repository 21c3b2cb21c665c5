* mixed_widths: two inverters sharing their supplies, with unequal fingers
.SUBCKT mixed_widths A B VGND VNB VPB VPWR Y Z
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MN2 Z B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
MP2 Z B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS mixed_widths
