* rows_twice: a row order that names one device twice and leaves the other out
.SUBCKT rows_twice A B VGND VNB VPB VPWR Y
MN1 Y A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS rows_twice
