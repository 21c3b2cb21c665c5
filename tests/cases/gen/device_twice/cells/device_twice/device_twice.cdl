* device_twice: two devices of one name
.SUBCKT device_twice A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MN Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS device_twice
