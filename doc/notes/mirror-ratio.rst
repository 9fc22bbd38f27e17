Mirror ratio lower than the device count
========================================

With M1 sized at 50 replica units, a scratch run of the whole top level at tt (schematic, not kept) gave 4.3 mA in M1 from 100 uA, a ratio of 43.

Cause. M1's drain sits at about 0.52 V under the cascode while the diode-connected replica's drain is at its gate, about 0.63 V, and Ls adds a little source drop. Short-channel output conductance then takes about 14 % off the ratio.

Fix. M1 was widened to 464 fingers of 0.5 um, 58 times a replica unit at code 01, which gives 4.9 mA at tt in the same scratch run. The power bench in `signoff run signoff/lerret.toml` reads 5.96 mW at tt on the schematic, which agrees. A cascoded replica would track better, but it costs headroom at 1.08 V, so it is left for the corner work.
