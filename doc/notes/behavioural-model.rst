Behavioural model and its fit
=============================

The Verilog-A model (model/lerret_tank.va, compiled by `make model`) has the eight pins of the IP and three parts:

- an input network from RFIN to VSS, a pad capacitance ``cpad`` in parallel with the series network ``rin + j w lin + 1/(j w cin)``, whose capacitor voltage ``vc`` stands for M1's gate-source voltage;
- a drain current from OUT to VSS, ``enable (idd + isat tanh(gm vc / isat))``, where ``enable`` rises from 0 to 1 as EN passes half of VDD;
- an output network from OUT to VDD, ``rout`` in parallel with ``lout`` and ``cout``.

IREF is a resistor to VSS, fitted to the pin voltage at 100 uA, and EN and the trim pins only load their drivers. The model holds the nominal trim code 01, because every fit run is made at that code.

Fit
---

The model bench (benches/model.py, a command bench of signoff/lerret.toml) runs the whole IP on transistors at the corner, from signoff's own cell netlists, which are the extracted layouts:

- AC from 2.40 to 2.48 GHz in 5 MHz steps, giving the gain against the available voltage and ``Zin`` at the pad;
- AC with 1 A stepped into OUT and the source at rest, giving the output admittance once the 200 fF and 2 kohm load is taken off;
- a tone at 2.45 GHz at -40, -24, -20, -16, -12, -8, -4 and 0 dBm available, each run for 12 ns from the operating point and read over its last 12 cycles.

``idd`` and ``riref`` come from the supply current and the IREF voltage of the smallest tone run. The input comes from ``Zin`` at 2.40, 2.45 and 2.48 GHz. For each trial ``cpad`` from 0 to 5 pF, ``j w cpad`` is taken off ``1/Zin`` and ``rin``, ``lin`` and ``cin`` are fitted by least squares to the impedance that is left. The bench keeps the ``cpad`` whose whole input network has the least squared error against ``Zin``, found by a 5 fF scan and a bounded scalar search around its best step. ``rout``, ``lout`` and ``cout`` come from a least-squares fit of the admittance. ``gm`` puts the model's gain on the transistors' in the least-squares sense in dB, and ``isat`` fits the tanh law's compression to the tone sweep. The bench fails when a fitted element is not positive for every ``cpad``, when the best ``cpad`` is at the top of its search, when the input network is more than 1 ohm off ``Zin`` at a fit frequency, when the sweep compresses by less than 1 dB, or when the ``isat`` search ends at its edge.

The compiled model is then run through the same AC, a compression sweep around its own 1 dB point and two tones at 2.44 and 2.45 GHz, 20 and 15 dB under that point, each read over 100 ns after 20 ns. The bench also fails when the compiled model's gain is more than 0.05 dB off its own equations, when the two tone levels give intercepts more than 1 dB apart, or when the two-tone intercept is more than 0.5 dB off the tanh law's ``2 isat / gm``.

Results
-------

From `signoff run signoff/lerret.toml -D variant=TOP` for each top on commit 9337e92 (SIGNOFF PASS on both), transistors from the extracted layout. The CI run on commit fa63c82 printed the same iip3 and model_agreement figures.

======== ===== ========== ========== ========== ========== ========== ========== ========== ==========
corner   top   gain error band error IIP3       P1dB       P1dB, tr.  cpad       gm         isat
======== ===== ========== ========== ========== ========== ========== ========== ========== ==========
tt       tank  0.024 dB   0.10 dB    -3.5 dBm   -12.4 dBm  -11.2 dBm  339 fF     81 mS      10.2 mA
tt       wide  0.029 dB   0.08 dB    -3.5 dBm   -12.4 dBm  -11.3 dBm  1022 fF    77 mS      10.3 mA
ss_cold  tank  0.023 dB   0.08 dB    -5.1 dBm   -14.1 dBm  -11.9 dBm  433 fF     73 mS      8.5 mA
ss_cold  wide  0.025 dB   0.08 dB    -5.1 dBm   -14.0 dBm  -11.9 dBm  1087 fF    84 mS      8.5 mA
ss_hot   tank  0.025 dB   0.08 dB    -4.2 dBm   -13.1 dBm  -11.5 dBm  450 fF     60 mS      8.6 mA
ss_hot   wide  0.026 dB   0.08 dB    -4.1 dBm   -13.1 dBm  -11.5 dBm  1181 fF    76 mS      8.6 mA
ff_cold  tank  0.019 dB   0.14 dB    -2.8 dBm   -11.7 dBm  -11.1 dBm  213 fF     138 mS     11.7 mA
ff_cold  wide  0.032 dB   0.08 dB    -3.0 dBm   -11.9 dBm  -11.3 dBm  889 fF     78 mS      11.8 mA
ff_hot   tank  0.022 dB   0.13 dB    -2.1 dBm   -11.0 dBm  -10.8 dBm  201 fF     106 mS     11.9 mA
ff_hot   wide  0.033 dB   0.08 dB    -2.2 dBm   -11.1 dBm  -11.0 dBm  956 fF     71 mS      12.0 mA
======== ===== ========== ========== ========== ========== ========== ========== ========== ==========

The gain error is at 2.45 GHz (the model_agreement row) and the band error is the largest over 2.40 to 2.48 GHz. The model's S11 at 2.45 GHz is within 0.1 dB of the transistors' at every corner.

The model's intercept is lower than the transistors'. The transistors hold their gain longer and then compress faster than a tanh (0.19 dB down at -16 dBm, 0.75 dB at -12 dBm, 2.06 dB at -8 dBm at tt), so the fitted law puts its knee about 1 dB early and its intercept, 8.9 dB over its own 1 dB point, a few dB under the transistors' two-tone (doc/two-tone.rst). The iip3 row is therefore judged on a conservative figure.

With RL left out (the planted fault) the gain rises to 35.5 dB, the transistors are 1 dB down at -36 dBm and the model's IIP3 falls to -18.7 dBm at tt, under the specification's -12 dBm (`signoff sim` of the model bench at tt in a patched copy of commit 363bf1f). The faults check of the sign-off run above also catches it.

Failures met
------------

- The first fit returned a negative series capacitance. The reactance ``a w - b / w`` was solved with ``w`` in rad/s, so the two columns were about 1e20 apart and the least-squares cut-off dropped the smaller one. The columns are now scaled by the band centre.
- A sweep counter kept as an ngspice vector (``let index``) vanished at each new transient plot, and ``$index.txt`` read as a variable named ``index.txt``. The decks now count with ``set`` and write ``{$index}``.
- The ``isat`` fit first compared the law's compression from zero drive with the sweep's change from its first point. A unit test whose sweep already compresses at its first point got a wrong ``isat`` back. Both are now taken from the first point. Under the RL fault the -40 dBm point is 0.15 dB under the AC gain, so this matters there.
