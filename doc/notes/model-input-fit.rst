Model input fit on the wide top
===============================

The behavioural model's input was a series R, L and C, fitted to the pad impedance at 2.40, 2.45 and 2.48 GHz. That is a good description of lerret_tank, where the pad sees the LNA's series input through the LCD network. On lerret_wide the distributed ESD line (a 50 ohm artificial line, about 44 degrees at 2.45 GHz) sits between the pad and the same LNA, and the series network alone no longer fits.

What failed
-----------

The model bench at tt on the wide top (`signoff sim signoff/lerret.toml model --corner tt -D variant=wide`) stopped in the fit with ``input fit: the fit gives a non-positive element (-1.65e-10, 4.07e+10)``. The pad impedance at the fit frequencies was:

========= ================
frequency Zin
========= ================
2.40 GHz  48.6 - 5.2j ohm
2.45 GHz  52.2 - 5.1j ohm
2.48 GHz  54.5 - 5.2j ohm
========= ================

The real part rises by 6 ohm over the band and the reactance is flat. A series R, L and C has a constant real part and a reactance ``w lin - 1/(w cin)`` that always rises with frequency, so the least-squares reactance fit wanted a negative ``lin``.

Cause and fix
-------------

The line's shunt capacitance is seen at the pad in parallel with the LNA's series input. A shunt capacitance in front of a series network can flatten its rising reactance and make its real part rise with frequency, which is what the wide top shows. We therefore added ``cpad`` from RFIN to VSS ahead of the series network, in the Verilog-A model and in the fitted law (rfmeas/modelfit.py, ``fit_input``).

The fit scans ``cpad`` from 0 to 5 pF in 5 fF steps, takes ``j w cpad`` off the pad admittance at each step, fits the series network to what is left with the existing series fit, and refines the best step with a bounded scalar search on the squared error of the whole input network. It fails when no ``cpad`` leaves positive series elements, when the best ``cpad`` is at the top of the search, or when the network is more than 1 ohm off ``Zin`` at a fit frequency.

On the wide top the fit returns about 1 pF, close to the whole capacitance of a 50 ohm line of 44 degrees at 2.45 GHz (1.0 pF), and the network then follows ``Zin`` to within 0.04 ohm over 2.40 to 2.48 GHz. The tank top also gains a ``cpad`` of 0.34 pF. Its series fit alone was 0.91 ohm off ``Zin`` at a fit frequency (48.1 ohm, 2.59 nH, 1.28 pF), and with ``cpad`` it is 0.06 ohm off (50.5 ohm, 4.08 nH, 1.07 pF). ``gm`` is refitted behind the new input, so the gain error stays as small as before.

Results
-------

All figures come from the model bench (benches/model.py) with the fit above, on the netlists that signoff names in its output. The first wide run at tt used the schematic of esd_section (signoff printed "Schematic of esd_section"). By the later runs the esd_section layout was in place, and signoff used the configured netlists, with esd_section extracted by Magic like the other cells.

- A: `signoff sim signoff/lerret.toml model --corner tt -D variant=wide`, schematic of esd_section
- B: `signoff sim signoff/lerret.toml model --corner tt -D variant=wide`, configured netlists
- C: `signoff sim signoff/lerret.toml model --corner ss_hot -D variant=wide`, configured netlists
- D: `signoff sim signoff/lerret.toml model --corner tt -D variant=tank`, configured netlists

======================== =========== =========== =========== ===========
figure                   A, wide tt  B, wide tt  C, ss_hot   D, tank tt
======================== =========== =========== =========== ===========
gain error at 2.45 GHz   0.029 dB    0.029 dB    0.026 dB    0.024 dB
band gain error          0.079 dB    0.080 dB    0.080 dB    0.099 dB
gain, transistors        19.55 dB    19.54 dB    19.10 dB    19.55 dB
gain, model              19.58 dB    19.57 dB    19.13 dB    19.57 dB
S11, transistors         -25.33 dB   -24.15 dB   -23.39 dB   -19.17 dB
S11, model               -25.31 dB   -24.12 dB   -23.39 dB   -19.19 dB
IIP3, model              -3.53 dBm   -3.51 dBm   -4.14 dBm   -3.48 dBm
P1dB, model              -12.44 dBm  -12.42 dBm  -13.05 dBm  -12.39 dBm
P1dB, transistors        -11.31 dBm  -11.29 dBm  -11.51 dBm  -11.24 dBm
compression fit rms      0.215 dB    0.217 dB    0.249 dB    0.221 dB
cpad                     958 fF      1022 fF     1181 fF     339 fF
rin                      36.04 ohm   34.97 ohm   30.05 ohm   50.54 ohm
lin                      5.18 nH     4.98 nH     4.73 nH     4.08 nH
cin                      1.175 pF    1.231 pF    1.442 pF    1.072 pF
gm                       74.9 mS     77.1 mS     75.7 mS     80.6 mS
isat                     10.26 mA    10.26 mA    8.61 mA     10.23 mA
rout                     102.9 ohm   103.0 ohm   108.7 ohm   103.8 ohm
lout                     12.00 nH    11.95 nH    11.91 nH    12.34 nH
cout                     215.9 fF    216.9 fF    214.8 fF    209.1 fF
idd                      6.744 mA    6.744 mA    6.374 mA    6.744 mA
riref                    7.488 kohm  7.488 kohm  8.305 kohm  7.488 kohm
======================== =========== =========== =========== ===========

The iip3 row (at least -12 dBm) and the model_agreement row (at most 0.5 dB) are met in every run. The compiled model's input impedance is within 1e-6 ohm of the fitted law's over the band, so the ``cpad`` branch of model/lerret_tank.va and the law agree.
