* fits_row test inverter
.SUBCKT fits_row A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=4.08 l=0.15 nf=2
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=2
.ENDS fits_row
