lerret-tank 2 kV human-body model, VDD positive to VSS, pad floating
.include ../../design/lerret_tank.spice
.include ../hbm_rail.inc
.include hbm_esd.inc

Xdut rfin out vdd vss en trim1 trim0 iref lerret_tank
.end
