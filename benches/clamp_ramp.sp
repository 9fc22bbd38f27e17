rail_clamp current during a 1 us supply ramp
.include ../build/netlist/rail_clamp.spice

* SUPPLY RAMP
Vsupply vsup 0 pwl(0 0 1u {vdd})
Rsupply vsup vdd 0.5
Xclamp vdd 0 rail_clamp

.control
save i(vsupply)
tran 1n 2u 0 1n
meas tran ramp_amps min i(vsupply) from=0 to=2u
let ramp_ma = -ramp_amps * 1000
print ramp_ma
.endc
.end
