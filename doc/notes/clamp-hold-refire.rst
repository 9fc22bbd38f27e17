Clamp held on by its own release
================================

The first clamp with a hold never let go when powered by a 10 ns edge to 1.32 V through 10 ohm at ff_hot. It still drew 73 mA after 7.9 us (a scratch deck of the clamp alone on the schematic). With the hold bench's 100 mA step the detector also set the hold again each time it ended, so VDD jumped to 2.04 V at tt and came back to 0.71 V (hold bench, tt, schematic).

Cause. M2 was then 6 um with l 0.13. When RELEASE rose it turned M1 off within tens of nanoseconds, and VDD jumped faster than the 100 ns detector could follow, by 0.7 V from the 10 ohm supply and more from the current source. The detector fired again and M4 charged HOLD for another whole period. With a long M2 the detector instead paces VDD's rise, as the old clamp's did. M4 shares M3's gate, though, and its small current during that rise still lifted HOLD back over the trip, because HOLD sits at the trip when the hold ends.

Fix. M2 is 0.5 um by 2 um, as the old inverter's NMOS was, so M1 lets go over a few hundred nanoseconds and VDD rises at the detector's pace. M8, also 0.5 um by 2 um, pulls HOLD to VSS once RELEASE rises, so that only a fast edge, in which M4 sees most of VDD, can set the hold again. With a 2 um M4, M8 kept the hold from being set at all at ss_cold and ff_cold, where VDD sits near 0.7 V under 100 mA (clamp_on 620 ns and 531 ns, hold bench on the schematic). M4 is now 4 um, and M6 at 1 um against a 0.5 um M5 puts the trip low. On the extracted layout (scratch decks) the clamp then let go of a 10 ns power-up edge through 2, 10 and 20 ohm at every corner within 2.5 us. Under a 100 mA step held for 4 us HOLD stayed under 0.17 V after the hold ended, and VDD crossed 2.6 V 1.15 us (ff_hot) to 2.83 us (ss_cold) after the step.
