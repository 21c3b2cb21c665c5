* dnand3: generator case, a footed three-input dynamic NAND. MP1 precharges Y while CLK is
* low and MP2 precharges N1, the node between the top two nfets
.SUBCKT dnand3 A B C CLK VGND VNB VPB VPWR Y
MN1 Y A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MN2 N1 B N2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MN3 N2 C N3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MN4 N3 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MP1 Y CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MP2 N1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS dnand3
