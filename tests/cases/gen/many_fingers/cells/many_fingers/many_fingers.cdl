* many_fingers: ten thousand fingers
.SUBCKT many_fingers A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=4200 l=0.15 nf=10000
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS many_fingers
