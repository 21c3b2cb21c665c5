* ox_dcvsxor2_2 schematic: nfet trees shared between the rails R1 and R2, with A and AN at the
* top and B and BN at the bottom, a cross-coupled pfet load on the rails, and an inverter on
* each rail. R1 is pulled down for (A & BN) | (AN & B), so Q = A ^ B and QN = !Q.
* First sizing: benches/first_sizing.py ox_dcvsxor2_2 (tt, 10 fF on each output, 50 ps input
* slew, both pins of a pair switching together, schematic with 0.5 fF on every net and no
* junction areas) gave a worst arc of 130.7 ps (B rising with A high, QN rising), C(A) 4.06 fF
* and C(B) 2.86 fF, against 152.8 ps, 7.69 fF and 6.73 fF for sky130_fd_sc_hd__xor2_2's
* schematic in the same deck. Widths: trees 2.0 um (2 x 1.0 um), loads 1.5 um, output
* inverters 1.3 um n and 0.84 um p. Provisional until the sizing loop.
.SUBCKT ox_dcvsxor2_2 A AN B BN Q QN VGND VNB VPB VPWR
*.PININFO A:I AN:I B:I BN:I Q:O QN:O VGND:I VNB:I VPB:I VPWR:I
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
.ENDS ox_dcvsxor2_2
