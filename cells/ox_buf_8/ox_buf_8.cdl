* ox_buf_8 schematic. First sizing: benches/first_sizing.py ox_buf_8 (tt, 40 fF load, 50 ps input
* slew, schematic with 0.5 fF on every net and no junction areas) gave a worst arc of 89.7 ps
* (A falling to X falling) and C(A) 6.35 fF, against 116.2 ps and 6.17 fF for
* sky130_fd_sc_hd__buf_8's schematic in the same deck. Widths: first stage 2 x 1.0 um n and
* 2 x 1.5 um p, output stage 4 x 1.3 um n and 4 x 2.0 um p. Provisional until the sizing loop.
.SUBCKT ox_buf_8 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MN1 N A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 nf=2
MP1 N A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 nf=2
MN2 X N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=4
MP2 X N VPWR VPB sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 nf=4
.ENDS ox_buf_8
