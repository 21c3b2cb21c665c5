* buf: generator case
.SUBCKT buf A VGND VNB VPB VPWR X
MN1 N A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MP1 N A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
MN2 X N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 nf=4
MP2 X N VPWR VPB sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=4
.ENDS buf
