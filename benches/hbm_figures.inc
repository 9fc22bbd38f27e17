* Shared by the hbm_* decks: the run, then the figures. Each deck names the DUT's pins rfin, vdd and vss,
* and grounds one of them through its Vground.
* The RF benches' reltol of 1e-4 held the step under 0.1 ps from the first picosecond at ss_cold and ss_hot,
* and those runs passed 20 minutes. Volts and amperes of the discharge need no more than ngspice's default.
.option reltol=1e-3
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
* Each ESD diode carries its tank inductor's current and its CT's, taken at CT's typical 0.76 pF. Lg's
* current is read for either secondary diode, DG1 or DG2, and M1's gate and Cex take a share of it.
* Perimeters are the schematics' pd times the instance count: DN1 4 x 36 um, DP1 4 x 60 um,
* DG1 and DG2 4 x 1.38 um each.
let dp1 = abs(l.xdut.xesd.xlt1.lser#branch + 0.76p * deriv(v(rfin) - v(xdut.xesd.ap)))
let dn1 = abs(l.xdut.xesd.xlt2.lser#branch + 0.76p * deriv(v(rfin) - v(xdut.xesd.kn)))
let lg = abs(l.xdut.xlg.lser#branch)
meas tran dp1_peak_a max dp1
meas tran dn1_peak_a max dn1
meas tran gate_peak_a max lg
let dp1_ma_per_um = dp1_peak_a * 1000 / 240
let dn1_ma_per_um = dn1_peak_a * 1000 / 144
let gate_diode_ma_per_um = gate_peak_a * 1000 / 5.52
print dp1_ma_per_um dn1_ma_per_um gate_diode_ma_per_um
.endc
