Tank fault at 2.45 GHz too small to catch
=========================================

The plan's circuit fault sizes CT1 and CT2 for 2.45 GHz instead of 2.30 GHz and expects esd_loss at ff_cold to catch it. With LT at 6.3 nH it does not.

Cause. The 1.02 dB of the design review was worked out with LT at 5.2 nH. With 6.3 nH and the tank capacitors at 21.1 um a side, a scratch copy of the esd bench gives 0.75 dB at ff_cold and 0.73 dB at ff_hot on the schematic, under the specification's 1.0 dB. The copy is not kept, because the fault is not built yet.

Fix. The tank fault was dropped. The clamp fault (trigger R and C exchanged) takes its place as the circuit fault that the layout must carry too. pad_peak cannot catch the clamp fault either, so it is caught by the clamp voltage row of signoff/rail_clamp.toml, whose faults check runs in CI.
