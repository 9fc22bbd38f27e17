rail_clamp voltage with 100 mA stepped into VDD
.include ../build/netlist/rail_clamp.spice

* UNPOWERED CLAMP
* VDD has no source: the 1 Gohm only gives the node a DC path, and it starts discharged, as in the zap.
Rfloat vdd 0 1g
Istep 0 vdd pulse(0 100m 1n 2n 2n 100n 1)
Xclamp vdd 0 rail_clamp
.ic v(vdd)=0

.control
save v(vdd)
tran 20p 104n 0 0.1n
meas tran clamp_peak_v max v(vdd) from=1n to=103n
meas tran clamp_end_v find v(vdd) at=100n
.endc
.end
