esd_section drain junctions at the pad's DC bias
* Each gate carries its drain's AC voltage, so the overlap passes no current. The two drains share RF, so
* each junction is read at its own rail, less the share that its gate sends there.
.include ../build/netlist/esd_section.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vground vss 0 dc 0
Vdrain rf 0 dc 0 ac 1
Vgate_n gn 0 dc 0 ac 1
Vgate_p gp 0 dc {vdd} ac 1
Xsection rf gn gp vdd vss esd_section

.control
ac lin 1 2.44g 2.44g
let omega = 2 * pi * real(frequency)
let junction_n_ff = (imag(i(vground)) + imag(i(vgate_n))) / omega * 1e15
let junction_p_ff = (imag(i(vsupply)) + imag(i(vgate_p))) / omega * 1e15
let section_cap_ff = -imag(i(vdrain)) / omega * 1e15
print junction_n_ff junction_p_ff section_cap_ff
.endc
.end
