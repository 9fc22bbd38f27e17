* Conventional double-diode reference: the same diodes on the pad, no tanks
.include ../build/netlist/esd_diodes.spice

.subckt esd_conv PAD VDD VSS
Xdiodes PAD PAD VSS VDD VDD VSS esd_diodes
.ends esd_conv
