* pin_on_rail test inverter
.SUBCKT pin_on_rail A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 nf=2
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=2
.ENDS pin_on_rail
