* ZAP SOURCE
Vzap zap_emf 0 pulse(0 8 1n 2n 2n 100n 1)
Rzap zap_emf rfin 50

* UNPOWERED PART
* VDD has no source: the 1 Gohm only gives the node a DC path, and it starts discharged.
Rfloat vdd 0 1g
Vground vss 0 0
Ren en 0 1k
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Riref iref 0 1meg
Cload out 0 200f
Rload out 0 2k

.ic v(vdd)=0

.control
save v(rfin) v(vdd) v(xdut.gate) v(xdut.xclamp.drive)
tran 20p 150n 0 0.1n
wrdata zap_wave.txt v(rfin) v(xdut.gate)

meas tran pad_peak_v max v(rfin)
meas tran gate_stress_v max v(xdut.gate)
* A clamp that releases early shows as a low gate drive at the end of the flat top. The gate is read,
* because the extraction renumbers the clamp's devices.
meas tran clamp_drive_v find v(xdut.xclamp.drive) at=100n
meas tran vdd_end_v find v(vdd) at=100n
.endc
