esd_diodes drain junctions at the pad's DC bias
* Each gate carries its drain's AC voltage, so the overlap passes no current and the drain source reads the junction.
.include ../build/netlist/esd_diodes.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vdrain_n kn 0 dc 0 ac 1
Vgate_n gn 0 dc 0 ac 1
Vdrain_p ap 0 dc 0 ac 1
Vgate_p gp 0 dc {vdd} ac 1
Xdiodes ap kn gn gp vdd 0 esd_diodes

.control
ac lin 1 2.44g 2.44g
let omega = 2 * pi * real(frequency)
let junction_n_ff = -imag(i(vdrain_n)) / omega * 1e15
let junction_p_ff = -imag(i(vdrain_p)) / omega * 1e15
let diode_cap_ff = junction_n_ff + junction_p_ff
print junction_n_ff junction_p_ff diode_cap_ff
.endc
.end
