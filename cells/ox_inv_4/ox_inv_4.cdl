* ox_inv_4 schematic
.SUBCKT ox_inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 nf=2
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=2
.ENDS ox_inv_4
