rail_clamp VDD under a 2 kV human-body-model discharge, VSS grounded
.include ../build/netlist/rail_clamp.spice
.include ../benches/hbm_source.spice

* UNPOWERED CLAMP
* VDD has no source: the 1 Gohm only gives the node a DC path. With uic every node but the source's
* charged capacitor starts at 0 V, as in a zap of an unpowered part.
Rfloat vdd 0 1g
Xhbm vdd 0 hbm_source volts={hbm_volts}
Xclamp vdd 0 rail_clamp

.control
save v(vdd) v(xhbm.charge) v(xhbm.mid)
tran 0.1n 600n 0 0.2n uic
meas tran hbm_peak_v max v(vdd)
meas tran hbm_300ns_v find v(vdd) at=300n

* SOURCE CHECK
* A source that never discharged would leave VDD at 0 V and pass the row, so the run is voided
* unless the current peaks between 1.20 and 1.48 A, the standard's range at 2 kV.
let hbm_amps = (v(xhbm.charge) - v(xhbm.mid)) / 1.5k
meas tran hbm_peak_a max hbm_amps
if hbm_peak_a < 1.2 or hbm_peak_a > 1.48
  echo "Error: the discharge peaked at $&hbm_peak_a A"
end
.endc
.end
