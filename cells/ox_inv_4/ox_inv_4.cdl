* ox_inv_4 schematic, sized from a first schematic run of benches/size_inv_4.py --search
* (tt, 20 fF, 50 ps input slew): the narrowest fingers that beat sky130_fd_sc_hd__inv_4 by 5 percent
.SUBCKT ox_inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.04 l=0.15 nf=2
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 nf=2
.ENDS ox_inv_4
