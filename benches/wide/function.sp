lerret-wide from power-up through enable, 2.45 GHz tone from 50 ohm
.include ../../design/lerret_wide.spice
.include ../function.inc

Xdut rfin out vdd 0 en trim1 trim0 iref lerret_wide
.end
