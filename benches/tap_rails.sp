* ox_tap rail current
xtap VGND VPWR ox_tap
vdd VPWR 0 {vdd}
vss VGND 0 0
.control
op
let current_na = abs(i(vdd)) * 1e9
echo "current_na = $&current_na"
.endc
.end
