* ox_dcvsxor2_2 output swing and complement
xdut A AN B BN Q QN VGND VGND VPWR VPWR ox_dcvsxor2_2
vdd VPWR 0 {vdd}
vss VGND 0 0
cq Q VGND 10f
cqn QN VGND 10f

* A B visits 00 01 00 10 00 11 01 10 01 11 10 11 00, a 5 ns slot each. Every pair rises and
* falls alone from every state, and both pairs change together in all four ways.
va A 0 pwl(0 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0
+ 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 45n 0 45.05n {vdd} 60n {vdd} 60.05n 0)
van AN 0 pwl(0 {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0 30.05n {vdd}
+ 35n {vdd} 35.05n 0 40n 0 40.05n {vdd} 45n {vdd} 45.05n 0 60n 0 60.05n {vdd})
vb B 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0
+ 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0 55n 0 55.05n {vdd} 60n {vdd} 60.05n 0)
vbn BN 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd}
+ 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 55n {vdd} 55.05n 0 60n 0 60.05n {vdd})

.control
set num_threads=1
tran 10p 65n

* A ^ B in each slot
compose q_expected values 0 1 0 1 0 0 1 1 1 0 1 0 0
let slots = length(q_expected)
let q_level = vector(slots)
let qn_level = vector(slots)
let measured = 0

* levels 100 ps before each slot ends
* The measure is removed before each try, so a failed one leaves no value behind and is counted short.
let slot = 0
while slot < slots
  let sample_time = (slot + 1) * 5n - 100p
  unlet level
  meas tran level find v(q) at=$&sample_time > /dev/null
  if length(level) > 0
    let q_level[slot] = level
    let measured = measured + 1
  end
  unlet level
  meas tran level find v(qn) at=$&sample_time > /dev/null
  if length(level) > 0
    let qn_level[slot] = level
    let measured = measured + 1
  end
  let slot = slot + 1
end

if measured < 2 * slots
  echo "swing_xor2: only $&measured of 26 output levels were measured"
  quit 1
end

* figures
let supply = mean(v(vpwr))
let high_level = q_expected * q_level + (1 - q_expected) * qn_level
let low_level = q_expected * qn_level + (1 - q_expected) * q_level
let high_frac = vecmin(high_level) / supply
let low_frac = vecmax(low_level) / supply
let opposite = (q_level gt supply / 2) ne (qn_level gt supply / 2)
let complement = vecmin(opposite)
echo "high_frac = $&high_frac"
echo "low_frac = $&low_frac"
echo "complement = $&complement"
.endc
.end
