lerret-tank 2 kV human-body model, pad positive to VSS, VDD floating
.include ../../design/lerret_tank.spice
.include ../hbm_ps.inc
.include hbm_esd.inc

Xdut rfin out vdd vss en trim1 trim0 iref lerret_tank
.end
