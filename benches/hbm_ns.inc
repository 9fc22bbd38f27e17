.include hbm_source.spice

Xhbm rfin 0 hbm_source volts={-hbm_volts}
Vground vss 0 0
Rfloat vdd 0 1g

* UNUSED PINS
Rout out 0 1g
Ren en 0 1g
Rtrim0 trim0 0 1g
Rtrim1 trim1 0 1g
Riref iref 0 1g
