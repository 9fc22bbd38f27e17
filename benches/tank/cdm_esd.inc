* A 1 ps step holds the discharge's 40 ps edge. At the default abstol and vntol the MOS junctions far past IMAX
* stalled the step between 30 and 400 ps. With 200 Newton iterations a time point, the tank top without its
* CDM pair stopped at 0.41 ns at ss_cold, the time step cut to 1e-24 s; 1000 let it finish.
.option reltol=1e-3 abstol=1e-9 vntol=1e-4 chgtol=1e-13 itl4=1000
.control
save v(rfin) v(vdd) v(vss) v(xdut.gate) v(xdut.src) l.xdut.xlg.lser#branch l.xcdm.lpath#branch
save v(xdut.xesd.ap) v(xdut.xesd.kn) l.xdut.xesd.xlt1.lser#branch l.xdut.xesd.xlt2.lser#branch
tran 1p 10n 0 1p uic
.include ../cdm_figures.inc

* TANK DIODES
let dn1_drain_gate = abs(v(xdut.xesd.kn) - v(vss))
let dp1_drain_gate = abs(v(xdut.xesd.ap) - v(vdd))
meas tran dn1_drain_gate_v max dn1_drain_gate
meas tran dp1_drain_gate_v max dp1_drain_gate

* Each tank diode carries its inductor's current and its CT's, taken at CT's typical value, as in hbm_esd.inc.
let dp1 = abs(l.xdut.xesd.xlt1.lser#branch + 0.76p * deriv(v(rfin) - v(xdut.xesd.ap)))
let dn1 = abs(l.xdut.xesd.xlt2.lser#branch + 0.76p * deriv(v(rfin) - v(xdut.xesd.kn)))
meas tran dp1_peak_a max dp1
meas tran dn1_peak_a max dn1
let dp1_ma_per_um = dp1_peak_a * 1000 / 240
let dn1_ma_per_um = dn1_peak_a * 1000 / 144
print dp1_ma_per_um dn1_ma_per_um

* CDM PAIR
* The kit's ESD diodes have no gate, so the idle one sees the pad against its rail across its junction. Its
* model breaks down near 11 V. The conducting diode's current is bounded by the whole discharge, on the 4 kV
* cell's 116.2 um of junction perimeter.
let cdm_n_reverse = abs(v(rfin) - v(vss))
let cdm_p_reverse = abs(v(rfin) - v(vdd))
meas tran cdm_n_reverse_v max cdm_n_reverse
meas tran cdm_p_reverse_v max cdm_p_reverse
let cdm_pair_ma_per_um = source_peak_a * 1000 / 116.2
print cdm_pair_ma_per_um

* IDLE DIODES' OXIDE
compose oxide values dn1_drain_gate_v dp1_drain_gate_v dg1_drain_gate_v dg2_drain_gate_v
let oxide_v = vecmax(oxide)
print oxide_v
.endc
.include mim.inc
