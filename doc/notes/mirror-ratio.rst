Mirror ratio lower than the device count
========================================

With M1 sized at 50 replica units, M1 carried 4.3 mA from 100 uA, a ratio of 43.

Cause. M1's drain sits at about 0.52 V under the cascode while the diode-connected replica's drain is at its gate, about 0.63 V, and Ls adds a little source drop. Short-channel output conductance then takes about 14 % off the ratio.

Fix. M1 was widened to 464 fingers of 0.5 um, 58 times a replica unit at code 01, which gives 4.9 mA at typical. A cascoded replica would track better, but it costs headroom at 1.08 V, so it is left for the corner work.
