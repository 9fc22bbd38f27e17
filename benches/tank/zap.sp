lerret-tank 8 V zap from 50 ohm into the pad, VDD floating
.include ../../design/lerret_tank.spice
.include ../zap.inc

Xdut rfin out vdd 0 en trim1 trim0 iref lerret_tank
.end
