* ox_buf_8 schematic, widths written by oxcade size ox_buf_8 --write
* target 127.0 ps over an extraction allowance of 1.21, worst arc 104.9 ps (A falling, X falling) at tt, 40 fF and 50 ps on the schematic with the generator's junctions and 0.5 fF per net
.SUBCKT ox_buf_8 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MN1 N A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.510 l=0.15 nf=2
MP1 N A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.260 l=0.15 nf=2
MN2 X N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=5.200 l=0.15 nf=4
MP2 X N VPWR VPB sky130_fd_pr__pfet_01v8 w=8.000 l=0.15 nf=4
.ENDS ox_buf_8
