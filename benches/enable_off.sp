enable_ctl supply current with EN low
* SUPPLY AND REFERENCE
Vsupply vsup 0 {vdd}
Rsupply vsup vdd 0.5
Iref 0 iref 100u
Riref iref 0 1meg

* EN held low through the pin's 1 kohm
Ven en_drive 0 0
Ren en_drive en 1k

* eight replica units stand in for the mirror on NB
Xreplica nb nb 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8

Xenable en eni enb nb iref vdd 0 enable_ctl

.control
tran 1n 1u
meas tran supply_amps avg i(vsupply) from=0.5u to=1u
meas tran iref_v avg v(iref) from=0.5u to=1u
let off_ua = -supply_amps * 1e6
print off_ua iref_v
.endc
.end
