lerret-wide 2 kV human-body model, pad negative to VDD, VSS floating
.include ../../design/lerret_wide.spice
.include ../hbm_nd.inc
.include hbm_esd.inc

Xdut rfin out vdd vss en trim1 trim0 iref lerret_wide
.end
