lerret-wide 2 kV human-body model, pad positive to VSS, VDD floating
.include ../../design/lerret_wide.spice
.include ../hbm_ps.inc
.include hbm_esd.inc

Xdut rfin out vdd vss en trim1 trim0 iref lerret_wide
.end
