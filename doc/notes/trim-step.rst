First trim step under 10 %
==========================

With ten replica units and one unit per code step, the first step moved M1's current by 9.5 %, under the 10 to 15 % wanted for the trim range.

Cause. The step is not exactly one unit in N, because the replica's gate voltage moves with its current density and M1's ratio changes with it.

Fix. The replica has nine units, eight on at code 01. TRIM0 turns one unit off and TRIM1 two. At typical the codes 00, 01, 10 and 11 give 4.43, 4.91, 5.51 and 6.29 mA, steps of 10.7, 12.2 and 14.2 %, monotonic, and they stay between 10.5 and 14.5 % at ss_hot and ff_cold (scratch runs of the whole top level on the schematic, one per code, not kept in the project). These steps put code 11 over the 10 mW supply power row, so the trim units were later halved (trim-code-power.rst).
