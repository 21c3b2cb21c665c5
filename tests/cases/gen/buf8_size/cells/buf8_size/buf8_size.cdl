* buf8_size: generator case, a two-stage buffer at about the drive of sky130_fd_sc_hd__buf_8
.SUBCKT buf8_size A VGND VNB VPB VPWR X
MN1 N A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 nf=2
MP1 N A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=2
MN2 X N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=4
MP2 X N VPWR VPB sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 nf=4
.ENDS buf8_size
