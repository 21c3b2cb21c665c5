* off_grid_width: a width off the 5 nm grid
.SUBCKT off_grid_width A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.003 l=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS off_grid_width
