esd_tanks capacitance of CT1 and CT2 at 2.44 GHz
.include ../build/netlist/esd_tanks.spice

Vpad pad 0 dc 0 ac 1
Vap ap 0 0
Vkn kn 0 0
Xtanks pad ap kn 0 esd_tanks

.control
ac lin 1 2.44g 2.44g
let omega = 2 * pi * real(frequency)
let ct1_ff = imag(i(vap)) / omega * 1e15
let ct2_ff = imag(i(vkn)) / omega * 1e15
echo "tank_cap_ff = $&ct1_ff"
echo "tank_cap_ff = $&ct2_ff"
.endc
.end
