* inv3: generator case
.SUBCKT inv3 A VGND VNB VPB VPWR Y
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 nf=3
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=6.9 l=0.15 nf=3
.ENDS inv3
