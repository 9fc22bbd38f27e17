lerret-tank from power-up through enable, 2.45 GHz tone from 50 ohm
.include ../design/lerret_tank.spice

.param tone_start=3.5u f0=2.45g
* -40 dBm available from 50 ohm is an EMF of 6.325 mV peak
.param emf=6.3246m

* SUPPLY AND BENCH REFERENCE
Vsupply vsup 0 pwl(0 0 1u {vdd})
Rsupply vsup vdd 0.5
Iref 0 iref pwl(0 0 1u 100u)
Riref iref 0 1meg

* DIGITAL PINS
Ven en_drive 0 pwl(0 0 2u 0 2.0001u {vdd})
Ren en_drive en 1k
Vtrim0 trim0_drive 0 pwl(0 0 1u {vdd})
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1 0 1k

* RF SOURCE AND LOAD
Vrf rf_emf 0 sin(0 {emf} {f0} {tone_start})
Rsource rf_emf rfin 50
Cload out 0 200f
Rload out 0 2k

Xdut rfin out vdd 0 en trim1 trim0 iref lerret_tank

.control
save v(rf_emf) v(rfin) v(out) v(vdd) v(xdut.gate) i(vsupply) @n.xdut.xclamp.xm1.nsg13_lv_nmos[ids]
tran 20p 3.556u 0 0.1n

* RAMP
meas tran ramp_clamp_a max @n.xdut.xclamp.xm1.nsg13_lv_nmos[ids] from=0 to=1.9u
let ramp_clamp_ma = ramp_clamp_a * 1000
print ramp_clamp_ma

* TURN-ON
meas tran gate_final find v(xdut.gate) at=3.49u
let gate_settled = 0.98 * gate_final
meas tran gate_ready when v(xdut.gate)=$&gate_settled rise=1 from=2u
let ton_ns = (gate_ready - 2u) * 1e9
print ton_ns

* TONE
set wr_singlescale
set wr_vecnames
wrdata function_out.txt v(out) v(rf_emf)
.endc
.end
