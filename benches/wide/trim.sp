lerret-wide trim codes, M1 current, supply power, gain and noise figure at 2.45 GHz for each code
.include ../../design/lerret_wide.spice
.include ../trim.inc

Xdut rfin out vdd 0 en trim1 trim0 iref lerret_wide
.end
