magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 300 460 544
<< ndiff >>
rect 40 40 200 73
rect 40 73 60 107
rect 94 73 200 107
rect 40 107 200 140
<< ndiffc >>
rect 60 73 94 107
<< psubdiff >>
rect 330 20 400 43
rect 330 43 348 77
rect 382 43 400 77
rect 330 77 400 100
<< psubdiffcont >>
rect 348 43 382 77
<< poly >>
rect 240 20 270 114
rect 224 114 270 120
rect 224 120 230 154
rect 264 120 270 154
rect 224 154 270 160
<< polycont >>
rect 230 120 264 154
<< locali >>
rect 50 63 104 73
rect 50 73 60 107
rect 94 73 104 107
rect 50 107 104 200
rect 50 200 60 234
rect 94 200 104 234
rect 50 234 104 250
rect 222 116 272 120
rect 222 120 230 154
rect 264 120 272 154
rect 222 154 272 170
<< viali >>
rect 60 200 94 234
<< metal1 >>
rect 40 190 300 200
rect 40 200 60 234
rect 94 200 300 234
rect 40 234 300 244
<< labels >>
flabel metal1 s 200 200 240 234 0 FreeSans 80 0 0 0 A
port 1 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 544
<< end >>
