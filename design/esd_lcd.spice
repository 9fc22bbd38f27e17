* LCD ESD network: a parallel LC tank between the pad and each diode
.include ind_q10.spice
.include ../build/netlist/esd_tanks.spice
.include ../build/netlist/esd_diodes.spice

.subckt esd_lcd PAD VDD VSS
Xtank PAD AP KN VSS esd_tanks
Xlt1 PAD AP ind_q10 l=6.3n
Xlt2 PAD KN ind_q10 l=6.3n
Xdiodes AP KN VSS VDD VDD VSS esd_diodes
.ends esd_lcd
