lerret-wide small-signal gain, match and noise figure at the pad, and each device's noise
.include ../../design/lerret_wide.spice
.include ../rf.inc

Xdut rfin out vdd 0 en trim1 trim0 iref lerret_wide
.end
