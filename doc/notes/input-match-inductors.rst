Gate inductance larger than planned
===================================

The plan's Lg of 3.3 nH and Ls of 0.9 nH put the input resonance well above the band in scratch rf runs at tt on the schematic.

Cause. The plan counted on about 1 pF of gate capacitance with Cex. M1 at 464 fingers has less Cgs than estimated, and CB (4.9 pF) is in series with it, so the total seen by Lg and Ls is near 0.7 pF.

Fix. Lg is 5.0 nH and Ls 1.0 nH in design/lerret_tank.spice. Ld stays at 12 nH, the best value of a sweep. The rf bench in `signoff run signoff/lerret.toml` gives S11 = -23.8 dB worst of the band at tt on the schematic.
