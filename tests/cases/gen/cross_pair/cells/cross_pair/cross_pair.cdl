* cross_pair: generator case, a cross-coupled pfet pair with nfet pull-downs
.SUBCKT cross_pair A AN R1 R2 VGND VNB VPB VPWR
MN1 R1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MN2 R2 AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MP1 R1 R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP2 R2 R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS cross_pair
