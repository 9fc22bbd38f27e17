gate_diodes forward drops at 30 mA and capacitance at G
.include ../build/netlist/gate_diodes.spice

* DROPS, RAILS AT 0 V
Isink gate_n 0 dc 30m
Xsink gate_n 0 0 gate_diodes
Isource 0 gate_p dc 30m
Xsource gate_p 0 0 gate_diodes

* CAPACITANCE AT G, BIASED AS M1'S GATE
Vsupply vdd 0 {vdd}
Vgate gate_ac 0 dc 0.5 ac 1
Xcap gate_ac vdd 0 gate_diodes

.control
op
let dn_drop_v = -v(gate_n)
let dp_drop_v = v(gate_p)
print dn_drop_v dp_drop_v

ac lin 1 2.44g 2.44g
let gate_cap_ff = -imag(i(vgate)) / (2 * pi * real(frequency)) * 1e15
print gate_cap_ff
.endc
.end
