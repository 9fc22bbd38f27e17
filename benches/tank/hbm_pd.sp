lerret-tank 2 kV human-body model, pad positive to VDD, VSS floating
.include ../../design/lerret_tank.spice
.include ../hbm_pd.inc
.include hbm_esd.inc

Xdut rfin out vdd vss en trim1 trim0 iref lerret_tank
.end
