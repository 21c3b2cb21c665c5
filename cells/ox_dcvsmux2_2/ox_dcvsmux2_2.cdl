* ox_dcvsmux2_2 schematic, widths written by oxcade size ox_dcvsmux2_2 --write at an allowance of 1, because
* oxcade size cannot meet 150 ps over the measured allowance of 1.38 (108.7 ps on the sizing netlist) within the template
* target 150.0 ps over an extraction allowance of 1, worst arc 149.9 ps (A0 rising with A1=1 S=0, Q rising) at tt, 10 fF and 50 ps on the schematic with the generator's junctions and 0.5 fF per net
* MP3 and MP4, the output inverters' pfets, are then widened to ratio 0.62 (1.185 um), so that Q and QN rise
* nearly as sharply as they fall: the next cell's pair then arrives with like slews on both pins, which its
* Liberty tables assume. The sizing netlist then gives 152.2 ps
.SUBCKT ox_dcvsmux2_2 A0 A0N A1 A1N S SN Q QN VGND VNB VPB VPWR
*.PININFO A0:I A0N:I A1:I A1N:I S:I SN:I Q:O QN:O VGND:I VNB:I VPB:I VPWR:I
MN1 R1 A1 NS VNB sky130_fd_pr__nfet_01v8_lvt w=1.905 l=0.15
MN2 R1 A0 NSN VNB sky130_fd_pr__nfet_01v8_lvt w=1.905 l=0.15
MN3 R2 A1N NS VNB sky130_fd_pr__nfet_01v8_lvt w=1.905 l=0.15
MN4 R2 A0N NSN VNB sky130_fd_pr__nfet_01v8_lvt w=1.905 l=0.15
MN5 NS S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.905 l=0.15
MN6 NSN SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.905 l=0.15
MP1 R1 R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.430 l=0.15
MP2 R2 R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.430 l=0.15
MN7 Q R1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.240 l=0.15
MP3 Q R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.185 l=0.15
MN8 QN R2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.240 l=0.15
MP4 QN R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.185 l=0.15
.ENDS ox_dcvsmux2_2
