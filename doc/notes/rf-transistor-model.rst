LNA on the kit's RF transistor model
====================================

The first cut simulated M1 and M2 on the plain sg13_lv_nmos model, with 464 fingers of 0.5 um each. That model has no gate resistance, no substrate or well network and no charge overhead per finger, so it rewarded narrow fingers. On the kit's RF model (sg13_lv_rf_nmos, rfmode=1) the same devices lost about 3 dB of noise figure.

Cause. The RF card adds about 0.48 um of charge width to every finger (dwq), a fixed gate resistance per finger (rgo) and bulk and well resistors. With 0.5 um fingers the extra charge doubles the gate capacitance, which lowers the device's effective ft and raises its share of the output noise.

Fix. M1 and M2 are RF transistors with few wide fingers, and the input network was swept again around them (scratch sweeps of the whole top level on the schematic, not kept in the project). M1 is 15 fingers of 16 um at about 6.7 mA, M2 16 fingers of 16 um, Cex 0.44 pF, Lg 7 nH, Ls 0.6 nH, RL about 100 ohm and RB 20 kohm. Lg's series resistance is the largest noise term after the source and M1, so a larger Cex with a smaller Lg does not pay. M2's gate now comes from ENI with its own 2.4 pF RF ground (R12).

.. list-table:: rf bench on the schematic (`signoff sim CONFIG rf --corner tt` with a scratch copy of signoff/lerret.toml, before and after)
   :header-rows: 1

   * - design
     - model
     - NF at tt
     - gain at tt
   * - first cut, 464 x 0.5 um
     - plain
     - 2.45 dB
     - 16.84 dB
   * - first cut, 464 x 0.5 um
     - RF
     - 5.28 dB
     - 12.57 dB
   * - 58 x 4 um, first-cut input network
     - RF
     - 3.71 dB
     - 16.81 dB
   * - 15 x 16 um, new input network
     - RF
     - 3.01 dB
     - 18.16 dB

The new design reads 3.44 dB at ss_hot and 3.63 dB at ff_hot in the same kind of run, against the specification's 4.0 dB. The plain-model 4 um figure and the first cut on the RF model come from the scratch sweeps, at a slightly different bias current (a DC-coupled 2 kohm load and a replica of other width), so they show the trend rather than exact values.

The replica units stay on the plain model at 0.8 um. A replica with M1's 16 um fingers would need 400 fingers in M1 for a ratio near 50 with eight units on, so the mirror ratio is set by simulation and its spread is judged by the mismatch rows.
