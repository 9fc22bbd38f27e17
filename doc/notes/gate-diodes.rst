Secondary diodes at M1's gate
=============================

gate_diodes holds M1's gate a diode drop outside the rails during a discharge. It sits at GATE in design/lerret_tank.spice, behind Lg and its 10.8 ohm. DG1 is a gate-tied sg13_lv_nmos from GATE to VSS and DG2 a gate-tied sg13_lv_pmos from GATE to VDD, both on the plain models because they are used only for their drain junctions, as DN1 and DP1 are. Each diode is four one-finger devices of 1 um by 0.13 um. The layout draws them in one row with the sources at both ends and in the middle, so each drain strip is shared by two gates and is 0.19 um2 for each device.

Sizing
------

The diodes are sized for 30 mA with at most 1.2 V of forward drop. The kit's junction current turns linear above IMAX (1.54 mA for the NMOS, 1.66 mA for the PMOS), and past it each device instance adds about 16 ohm whatever its size, so at 30 mA the drop follows the instance count. The m= on the kit device counts as separate instances, as these operating points of the schematic devices show (scratch ngspice decks on the kit's corner libraries, 30 mA, rails at 0 V, not kept):

=========  ========  ============  ===========  ========  ============  ===========
instances  DG1, tt   DG1, ss_cold  DG1, ss_hot  DG2, tt   DG2, ss_cold  DG2, ss_hot
=========  ========  ============  ===========  ========  ============  ===========
1          1.43 V    1.40 V        1.34 V       1.42 V    1.33 V        1.47 V
2          1.20 V    1.21 V        1.13 V       1.21 V    1.18 V        1.20 V
3          1.12 V    1.15 V        1.06 V       1.13 V    1.13 V        1.11 V
4          1.08 V    1.11 V        1.02 V       1.10 V    1.10 V        1.06 V
=========  ========  ============  ===========  ========  ============  ===========

Two instances sit on the limit, so we use four. Width buys little: four devices of 4 um drop 1.03 V (DG1) and 1.06 V (DG2) at tt in the same decks, 40 to 50 mV less for four times the capacitance. The 1 um devices are kept, and 30 mA is then 5.4 mA per um of drain perimeter (4 x 1.38 um), under the 23 mA per um that the kit's 2 kV pad diode carries.

The cell's own rows in `signoff run signoff/gate_diodes.toml` (extracted, SIGNOFF PASS) read:

========  ==========  ==========  ==========
corner    dn_drop_v   dp_drop_v   gate_cap
========  ==========  ==========  ==========
tt        1.079 V     1.097 V     6.77 fF
ss_cold   1.114 V     1.101 V     6.87 fF
ss_hot    1.020 V     1.061 V     6.91 fF
ff_cold   1.112 V     1.100 V     6.65 fF
ff_hot    1.018 V     1.059 V     6.68 fF
========  ==========  ==========  ==========

The gate_cap row allows 8 fF, about 15% over the worst corner. The schematic alone reads 5.41 fF at tt, and the rest is the wiring to G. By hand the junctions give under 2 fF of it, so most of the device part is gate overlap.

Effect on the input
-------------------

About 7 fF at the gate is far under the 50 fF that would lower the real part of the gate impedance by 8%, and Cex was not re-tuned. The rf bench before and after the diodes were placed (`signoff sim signoff/lerret.toml rf --corner C --samples 0`, every cell extracted, worst of 2.40 to 2.48 GHz):

========  ===================  ===================  =====================
corner    gain, before/after   NF, before/after     S11, before/after
========  ===================  ===================  =====================
tt        19.49 / 19.48 dB     2.854 / 2.854 dB     -17.21 / -17.64 dB
ss_cold   20.22 / 20.21 dB     2.280 / 2.282 dB     -18.06 / -18.58 dB
ss_hot    19.13 / 19.12 dB     3.277 / 3.282 dB     -19.08 / -19.52 dB
ff_cold   19.66 / 19.66 dB     2.433 / 2.429 dB     -16.40 / -16.80 dB
ff_hot    18.72 / 18.72 dB     3.435 / 3.430 dB     -17.00 / -17.37 dB
========  ===================  ===================  =====================

The other benches, run the same way, moved as little. Least mu went from 1.452 to 1.457 at tt and from 1.451 to 1.457 at ff_cold (stability), the tone gain from 19.43 to 19.42 dB at tt (function), the supply power stayed at 8.145 mW at tt (power), and the model bench at tt read a gain error of 0.023 dB both times and an IIP3 of -3.47 dBm before and -3.48 dBm after.
The gain over the 16 mismatch samples at tt spans 19.31 to 19.76 dB, against 19.47 to 19.78 dB before.

Under the specification's 8 V zap (zap bench, extracted, the before figures from a scratch copy of the tree without the cell) the pad peak went from 3.32 to 3.30 V at tt and from 3.38 to 3.37 V at ss_cold. The gate's own peak, printed as gate_stress_v without a row, fell from 2.89 to 2.03 V at tt and from 2.97 to 2.13 V at ss_cold.

Under 2 kV
----------

Scratch runs of the whole IP with the old 300 um rail clamp (every cell extracted, the source of benches/hbm_source.spice at 2 kV, unused pins through 1 Gohm, 600 ns, not kept) give M1's gate to source and the peak current in the diodes:

========  ==============  ==============  ========  ==============  ==============
corner    PS gate-source  PS diode peak   PS VDD    NS gate-source  NS diode peak
========  ==============  ==============  ========  ==============  ==============
tt        4.82 V          44.6 mA         4.56 V    -1.22 V         40.1 mA
ss_cold   5.08 V          47.7 mA         4.18 V    -1.29 V         42.4 mA
ss_hot    5.31 V          45.0 mA         4.56 V    -1.16 V         41.5 mA
ff_cold   4.26 V          43.9 mA         4.79 V    -1.26 V         39.1 mA
ff_hot    4.53 V          41.4 mA         5.05 V    -1.14 V         38.3 mA
========  ==============  ==============  ========  ==============  ==============

The earlier scratch run without the diodes had put the gate at 14.4 V (PS) and -11.9 V (NS) at tt. The diodes carry up to 48 mA, more than the 30 mA they were sized for, which is still 8.7 mA per um of drain perimeter. In PS the gate follows VDD, which the 300 um rail clamp of these runs let rise past 4 V, so the PS gate stayed over 4.5 V. With the rail clamp rebuilt for 1.5 A (doc/notes/rail-clamp-hbm.rst) the gate rows are met in every mode at every corner, and doc/hbm.rst (``make hbm``) holds those figures.

With DG1 left out (tests/faults/gate_vss_diode_left_out.patch, applied to a scratch copy) the cell still passes DRC and LVS. The dn_drop row then reads 62 V at tt, and the scratch NS run at tt puts M1's gate at -11.8 V.

Later change
------------

The figures above are for devices of 1 um by 0.13 um. DG1 and DG2 now have the 0.36 um channel that the layout rules recommend for I/O devices, with the same drain area and perimeter (doc/notes/esd-diode-length.rst). In the CI run on commit b270c92 (extracted) the drops read at most 1.116 V (DG1) and 1.102 V (DG2) at ss_cold, and the capacitance at G at most 6.42 fF at ss_hot. Under 2 kV at 1.48 A the diodes carry up to 10.6 mA per um (ND at ss_cold, doc/hbm.rst).

Drain contacts for 2 kV
-----------------------

Under 2 kV at 1.48 A the gate current through Lg reaches 58.9 mA (ND at ss_cold, ``make hbm`` on commit 69a9077). With shared drain strips each diode had two strips of three contacts, 10 mA per contact against the 5.8 mA of the kit's 2 kV pad diode, and G's 0.3 um Metal2 read 0.41 A/um2 against 0.36 (doc/notes/esd-current-path.rst). Each diode is now two pairs of devices whose gates face each other across a 0.72 um drain of two contact columns, twelve drain contacts a diode, under one Metal1 plate with a column of Via1. G's riser is 0.4 um wide, and a 0.5 um Metal1 bar under each ring carries the supply to its pin. The drain is 0.36 um2 and 1.72 um of perimeter a device, which the schematic's ad and pd now say. The CI run on commit 49c8050 (`signoff run signoff/gate_diodes.toml`, extracted) reads the drops at most 1.103 V (DG1) and 1.090 V (DG2) at ss_cold, and the capacitance at G 7.88 fF at ss_hot, against 6.42 fF before. That leaves 0.12 fF to the row's 8 fF. Of the 1.46 fF added, 0.21 fF is wiring and the rest the larger drains. We kept one Via1 column per drain because a second one widened the Metal2 pad and added about 0.18 fF.
