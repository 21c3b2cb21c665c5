magic
tech sky130A
magscale 1 2
timestamp 0
<< ndifff >>
rect 40 40 200 140
<< end >>
