* rows_left_out: a row order that leaves a device out
.SUBCKT rows_left_out A B VGND VNB VPB VPWR Y
MN1 Y A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS rows_left_out
