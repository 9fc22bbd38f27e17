* SUPPLY AND BIAS
Vsupply vsup 0 {vdd}
Rsupply vsup vdd 0.5
Iref 0 iref 100u
Riref iref 0 1meg

* DIGITAL PINS
Ven en_drive 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Ren en_drive en 1k
Vtrim0 trim0_drive 0 {vdd}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1 0 1k

* CLAMP ALONE
* A second rail_clamp on its own copy of the supply gives the clamp's share of the disabled current.
Vclamp clamp_sup 0 {vdd}
Rclamp clamp_sup clamp_vdd 0.5
Xclamp_alone clamp_vdd 0 rail_clamp

* RF SOURCE AND LOAD
Vrf rf_emf 0 dc 0
Rsource rf_emf rfin 50
Cload out 0 200f
* the next stage's 2 kohm is AC coupled here, because OUT sits near VDD and its DC current is not the IP's
Cblock out load 10p
Rload load 0 2k

.control
save v(vdd) v(iref) i(vsupply) i(vclamp)
tran 1n 2.5u

* ENABLED
let vdd_power = -v(vdd)*i(vsupply)
meas tran vdd_power_w avg vdd_power from=0.5u to=0.95u
meas tran iref_volts avg v(iref) from=0.5u to=0.95u
let supply_mw = (vdd_power_w + iref_volts * 100u) * 1000
print supply_mw

* DISABLED
* With EN low the IP still sinks the reference's whole current to VSS.
meas tran off_amps avg i(vsupply) from=2.2u to=2.5u
meas tran clamp_off_amps avg i(vclamp) from=2.2u to=2.5u
meas tran off_iref_volts avg v(iref) from=2.2u to=2.5u
let off_na = -off_amps * 1e9
let clamp_off_na = -clamp_off_amps * 1e9
let off_iref_ua = 100 - off_iref_volts
print off_na clamp_off_na off_iref_ua
.endc
