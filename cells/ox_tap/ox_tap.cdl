* ox_tap: the n-well is tied to VPWR and the substrate to VGND inside the cell
.SUBCKT ox_tap VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS ox_tap
