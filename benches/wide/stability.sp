lerret-wide two-port from pad to output, 50 ohm ports, 0.1 to 10 GHz
.include ../../design/lerret_wide.spice
.include ../stability.inc

Xdut rfin out vdd 0 en trim1 trim0 iref lerret_wide
.end
