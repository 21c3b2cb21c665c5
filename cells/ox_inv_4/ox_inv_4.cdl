* ox_inv_4 schematic, widths written by oxcade size ox_inv_4 --write
* target 66.0 ps over an extraction allowance of 1.15, worst arc 57.3 ps (A falling, Y rising) at tt, 20 fF and 50 ps on the schematic with the generator's junctions and 0.5 fF per net
.SUBCKT ox_inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=3.060 l=0.15 nf=2
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.900 l=0.15 nf=2
.ENDS ox_inv_4
