* nor2: generator case, a series pull-up stack over a parallel pair
.SUBCKT nor2 A B VGND VNB VPB VPWR Y
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MN2 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
MP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
MP2 Y B N1 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
.ENDS nor2
