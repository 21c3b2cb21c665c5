* min_width test inverter
.SUBCKT min_width A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2
.ENDS min_width
