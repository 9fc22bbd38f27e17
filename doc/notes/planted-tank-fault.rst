Tank fault at 2.45 GHz too small to catch
=========================================

The plan's circuit fault sizes CT1 and CT2 for 2.45 GHz instead of 2.30 GHz and expects esd_loss at ff_cold to catch it. With LT at 6.3 nH it does not.

Cause. The 1.02 dB of the design review was worked out with LT at 5.2 nH. With 6.3 nH and the tank capacitors at 21.1 um a side, a scratch copy of the esd bench gives 0.75 dB at ff_cold and 0.73 dB at ff_hot on the schematic, under the specification's 1.0 dB. The copy is not kept, because the fault is not built yet.

Fix. None yet. The fault needs a detuning that a designer could really make and that the loss row catches, or another row. It stays in signoff/pending with the other planted faults.
