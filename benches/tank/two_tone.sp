lerret-tank two-tone intermodulation at 2.44 and 2.45 GHz from 50 ohm
.include ../../design/lerret_tank.spice
.include ../two_tone.inc

Xdut rfin out vdd 0 en trim1 trim0 iref lerret_tank
.end
