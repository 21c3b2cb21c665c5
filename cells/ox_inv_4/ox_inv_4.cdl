* ox_inv_4 schematic. First sizing: benches/size_inv_4.py --search at tt gave 2 x 1.02 and 2 x 1.47 um,
* whose extracted output slews at 20 fF were 17 to 21 percent slower than sky130_fd_sc_hd__inv_4's.
* The fingers were widened until the extracted slews matched the kit cell's (--extracted, tt).
.SUBCKT ox_inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.90 l=0.15 nf=2
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.70 l=0.15 nf=2
.ENDS ox_inv_4
