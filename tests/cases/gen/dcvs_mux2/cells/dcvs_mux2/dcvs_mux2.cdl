* dcvs_mux2: generator case, a DCVSL mux2 with the select pair at the foot of both trees
* and the data pairs at the top
.SUBCKT dcvs_mux2 A0 A0N A1 A1N S SN Q QN VGND VNB VPB VPWR
MN1 R1 A0 NS VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MN2 R2 A0N NS VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MN3 R1 A1 NSS VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MN4 R2 A1N NSS VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MN5 NS SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MN6 NSS S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MP1 R1 R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP2 R2 R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN7 QN R1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MP3 QN R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MN8 Q R2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
MP4 Q R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS dcvs_mux2
