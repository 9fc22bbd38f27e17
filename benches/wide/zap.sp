lerret-wide 8 V zap from 50 ohm into the pad, VDD floating
.include ../../design/lerret_wide.spice
.include ../zap.inc
.include mim.inc

Xdut rfin out vdd vss en trim1 trim0 iref lerret_wide
.end
