BigFET gate lifted early in the supply ramp
===========================================

The first cut of the 1500 um clamp drew 0.049 mA during the 1 us supply ramp at ff_hot, against the ramp row's 0.05 mA (the ramp bench, benches/clamp_ramp.sp, in a scratch copy at ff_hot on the schematic). The old 300 um clamp read 0.012 mA there.

Cause. While VDD is still under about 0.35 V no transistor holds M1's gate down. M2 then had 2 um with its gate at VDD, and M1's gate-drain capacitance lifted the gate to 0.13 V, where 1500 um of fast hot device conducts tens of microamps. The current peaked at 0.23 us, with VDD near 0.3 V. Halving M3 lowered the current by a tenth only, so PMOS leakage was not the main cause.

Fix. R3, a 140 kohm rhigh from the gate to VSS, holds the gate in the part of the ramp where no transistor can. With it the same scratch run read 0.009 mA, of which 0.006 mA is M1's own leakage at 1.32 V. A 12 um M2 helped less than R3 and slowed the turn-on (clamp_v 1.89 V at ss_cold), so it was not kept, and M2 later became a long device for another reason (doc/notes/clamp-hold-refire.rst). The committed clamp reads 0.0155 mA at ff_hot in `signoff run signoff/rail_clamp.toml`, extracted. A longer channel was no fix, because in this kit the off current of 1500 um at 1.32 V and ff_hot grows with length (5.6 uA at l 0.13, 16.7 uA at l 0.2, scratch DC runs).
