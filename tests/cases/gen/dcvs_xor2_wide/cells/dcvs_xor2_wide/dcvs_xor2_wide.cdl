* dcvs_xor2_wide: generator case, a DCVSL xor2 at the widths of the design probe (trees 2.0 um
* in two fingers, loads 1.5 um, output inverters 1.3 um n and 0.84 um p)
.SUBCKT dcvs_xor2_wide A AN B BN Q QN VGND VNB VPB VPWR
MN1 R1 A NBN VNB sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 nf=2
MN2 R1 AN NB VNB sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 nf=2
MN3 R2 A NB VNB sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 nf=2
MN4 R2 AN NBN VNB sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 nf=2
MN5 NB B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 nf=2
MN6 NBN BN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 nf=2
MP1 R1 R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
MP2 R2 R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
MN7 Q R1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
MP3 Q R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MN8 QN R2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
MP4 QN R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS dcvs_xor2_wide
