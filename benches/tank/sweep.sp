lerret-tank gain, match and noise figure at the pad from 2.3 to 2.6 GHz, for the datasheet plots
.include ../../design/lerret_tank.spice
.include ../sweep.inc

Xdut rfin out vdd 0 en trim1 trim0 iref lerret_tank
.end
