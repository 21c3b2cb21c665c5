magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 40 40 200
rect 40 73 6O 107
<< ndiffc >>
rect 60 73 94 107
<< end >>
