* Shared by the hbm_* decks: the run, then the figures. Each deck names the DUT's pins rfin, vdd and vss,
* and grounds one of them through its Vground.
.control
save v(rfin) v(vdd) v(vss) v(xdut.gate) v(xdut.src) v(xdut.xesd.ap) v(xdut.xesd.kn)
save l.xdut.xesd.xlt1.lser#branch l.xdut.xesd.xlt2.lser#branch l.xdut.xlg.lser#branch
tran 0.1n 600n 0 1n uic

* VOLTAGES
let pad = abs(v(rfin))
let gate_source = abs(v(xdut.gate) - v(xdut.src))
let rail = abs(v(vdd) - v(vss))
let dn1_drain_gate = abs(v(xdut.xesd.kn) - v(vss))
let dp1_drain_gate = abs(v(xdut.xesd.ap) - v(vdd))
meas tran pad_peak_v max pad
meas tran gate_source_v max gate_source
meas tran rail_v max rail
meas tran rail_300ns_v find rail at=300n
meas tran dn1_drain_gate_v max dn1_drain_gate
meas tran dp1_drain_gate_v max dp1_drain_gate

* JUNCTION CURRENT PER UM OF DRAIN PERIMETER
* Each ESD diode is read through its tank inductor, whose CT passes under 1 mA of the discharge. Lg's
* current bounds both secondary diodes, because M1's gate and Cex take the rest of it.
* Perimeters are the schematics' pd times the instance count: DN1 4 x 36 um, DP1 4 x 60 um.
let lt1 = abs(l.xdut.xesd.xlt1.lser#branch)
let lt2 = abs(l.xdut.xesd.xlt2.lser#branch)
let lg = abs(l.xdut.xlg.lser#branch)
meas tran dp1_peak_a max lt1
meas tran dn1_peak_a max lt2
meas tran gate_peak_a max lg
let dp1_ma_per_um = dp1_peak_a * 1000 / 240
let dn1_ma_per_um = dn1_peak_a * 1000 / 144
print dp1_ma_per_um dn1_ma_per_um
.endc
