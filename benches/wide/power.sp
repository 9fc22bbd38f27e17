lerret-wide supply power enabled and supply current disabled
.include ../../design/lerret_wide.spice
.include ../power.inc

Xdut rfin out vdd 0 en trim1 trim0 iref lerret_wide
.end
