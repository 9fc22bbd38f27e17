human-body-model source into a short
.include ../../benches/hbm_source.spice

Xsource pin 0 hbm_source
Vshort pin 0 dc 0

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 600n uic
wrdata hbm_short.txt i(vshort)
.endc
.end
