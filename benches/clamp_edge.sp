rail_clamp release after a 10 ns power-up edge through 0.5, 10 and 20 ohm and from a 20 mA limited supply
.include ../build/netlist/rail_clamp.spice

* POWER-UP EDGE
Vedge edge 0 pwl(0 0 10n {vdd})

* STIFF SUPPLY
Rsupply_0r5 edge feed_0r5 0.5
Vsense_0r5 feed_0r5 vdd_0r5 0
Xclamp_0r5 vdd_0r5 0 rail_clamp

* SOFT SUPPLIES
Rsupply_10r edge feed_10r 10
Vsense_10r feed_10r vdd_10r 0
Xclamp_10r vdd_10r 0 rail_clamp

Rsupply_20r edge feed_20r 20
Vsense_20r feed_20r vdd_20r 0
Xclamp_20r vdd_20r 0 rail_clamp

* CURRENT-LIMITED SUPPLY
* The source follows the edge through 0.5 ohm but gives at most 20 mA, and it never sinks current.
Blimit 0 feed_20ma i = min(20m, max(0, (v(edge) - v(feed_20ma)) / 0.5))
Vsense_20ma feed_20ma vdd_20ma 0
Xclamp_20ma vdd_20ma 0 rail_clamp

.control
save i(vsense_0r5) i(vsense_10r) i(vsense_20r) i(vsense_20ma)
tran 2n 8u 0 2n uic

* LAST TIME OVER 1 MA
* The last falling crossing of 1 mA catches a clamp that lets go and fires again. A clamp still on at
* 8 us has no such crossing and reads the run's 8 us. Each case has its own names, so a failed
* measure leaves no stale value and voids the run.
let last_us = 0
let end_ma = 0
foreach case 0r5 10r 20r 20ma
  meas tran peak_amps_$case max i(vsense_$case) from=0 to=8u
  meas tran end_amps_$case find i(vsense_$case) at=8u
  let end_ma_$case = end_amps_$case * 1000
  if peak_amps_$case < 1m
    let last_us_$case = 0
  else
    if end_amps_$case > 1m
      let last_us_$case = 8
    else
      meas tran last_s_$case when i(vsense_$case)=1m fall=LAST
      let last_us_$case = last_s_$case * 1e6
    end
  end
  print last_us_$case end_ma_$case
  if last_us_$case > last_us
    let last_us = last_us_$case
  end
  if end_ma_$case > end_ma
    let end_ma = end_ma_$case
  end
end

* WORST CASE
print last_us end_ma

* FIRST RELEASE
* Time from the edge until the stiff case first falls under 1 mA, kept for comparison with earlier runs.
if peak_amps_0r5 < 1m
  let edge_on_ns = 0
else
  meas tran edge_off_s when i(vsense_0r5)=1m fall=1 from=20n
  let edge_on_ns = edge_off_s * 1e9
end
print edge_on_ns
.endc
.end
