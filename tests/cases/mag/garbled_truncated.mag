magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 40 40 200 140
<< metal1 >>
rect 40 190 3
