rail_clamp on-time under a 100 mA step held for 1.5 us
.include ../build/netlist/rail_clamp.spice

* UNPOWERED CLAMP
* VDD has no source: the 1 Gohm only gives the node a DC path, and with uic every node starts at 0 V.
Rfloat vdd 0 1g
Istep 0 vdd pulse(0 100m 0 2n 2n 1.5u 10u)
Xclamp vdd 0 rail_clamp

.control
save v(vdd)
* A 0.1 ns step resolves the 2 ns edge, which sets how far M4 lifts HOLD.
tran 0.1n 2u 0 0.1n uic

* ON-TIME
* The clamp has let go once VDD rises above 2.6 V after its first 10 ns. The crossing is measured only
* when the maximum says that there is one, so that a failed measure voids the run.
meas tran hold_max_v max v(vdd) from=10n to=1.5u
meas tran hold_start_v find v(vdd) at=10n
if hold_start_v > 2.6
  let clamp_on_ns = 10
else
  if hold_max_v > 2.6
    meas tran clamp_on_s when v(vdd)=2.6 rise=1 from=10n
    let clamp_on_ns = clamp_on_s * 1e9
  else
    * VDD stayed under 2.6 V for the whole step, so the step's 1.5 us is a lower bound.
    let clamp_on_ns = 1500
  end
end
print clamp_on_ns

* HOLD
* When the hold ends, VDD leaves its clamped level and the detector then paces its rise to 2.6 V. The first
* rise of 0.5 V over VDD at 100 ns marks the hold's own end, and 1500 ns is again a lower bound.
meas tran hold_base_v find v(vdd) at=100n
let vdd_jump = v(vdd) - hold_base_v
meas tran hold_jump_v max vdd_jump from=100n to=1.5u
if hold_jump_v > 0.5
  meas tran hold_release_s when vdd_jump=0.5 rise=1 from=100n
  let hold_release_ns = hold_release_s * 1e9
else
  let hold_release_ns = 1500
end
print hold_release_ns
.endc
.end
