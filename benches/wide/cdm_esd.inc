* A 1 ps step holds the discharge's 40 ps edge. At the default abstol and vntol the MOS junctions far past IMAX
* stalled the step between 30 and 400 ps. With 200 Newton iterations a time point, the tank top without its
* CDM pair stopped at 0.41 ns at ss_cold, the time step cut to 1e-24 s; 1000 let it finish.
.option reltol=1e-3 abstol=1e-9 vntol=1e-4 chgtol=1e-13 itl4=1000
.control
save v(rfin) v(vdd) v(vss) v(xdut.gate) v(xdut.src) l.xdut.xlg.lser#branch l.xcdm.lpath#branch
save v(xdut.xesd.n1) v(xdut.xesd.n2) v(xdut.xesd.n3) v(xdut.rfi)
save l.xdut.xesd.xl1.lser#branch l.xdut.xesd.xl2.lser#branch
save l.xdut.xesd.xl3.lser#branch l.xdut.xesd.xl4.lser#branch
tran 1p 10n 0 1p uic
.include ../cdm_figures.inc

.include section_drain_gate.inc

* IDLE DIODES' OXIDE
compose oxide values ds1_drain_gate_v ds2_drain_gate_v dg1_drain_gate_v dg2_drain_gate_v
let oxide_v = vecmax(oxide)
print oxide_v

* CURRENT PER SECTION
* The tester draws the pad's node through its path, and the sections at each node carry what the line's
* inductors do not pass on. The end nodes hold one section, the inner nodes two.
let node0 = -l.xcdm.lpath#branch - l.xdut.xesd.xl1.lser#branch
let node1 = l.xdut.xesd.xl1.lser#branch - l.xdut.xesd.xl2.lser#branch
let node2 = l.xdut.xesd.xl2.lser#branch - l.xdut.xesd.xl3.lser#branch
let node3 = l.xdut.xesd.xl3.lser#branch - l.xdut.xesd.xl4.lser#branch
let node4 = l.xdut.xesd.xl4.lser#branch - l.xdut.xlg.lser#branch
let p0 = (abs(node0) + node0) / 2
let n0 = (abs(node0) - node0) / 2
meas tran first_p_a max p0
meas tran first_n_a max n0

* Perimeters are the schematic's pd: DS1 22 um, DS2 32 um.
let section_p_ma_per_um = first_p_a * 1000 / 32
let section_n_ma_per_um = first_n_a * 1000 / 22
print section_p_ma_per_um section_n_ma_per_um
.endc
.include mim.inc
