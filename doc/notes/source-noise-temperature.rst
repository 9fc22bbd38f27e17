Source resistor noise at the wrong temperature
==============================================

The first rf run at tt (`signoff sim signoff/lerret.toml rf --corner tt`, schematic) gave NF = 2.71 dB, and a plain 50 ohm through line in a scratch copy of the esd bench read 0.39 dB where it must read 0 dB.

Cause. The source resistor was given ``temp=16.85``. In the installed ngspice a resistor with an instance ``temp`` keeps its resistance at that temperature but makes its .noise at that value plus 300 K, so the source ran at about 317 K at every corner.

Fix. The benches set the source with ``alter RSOURCE dtemp = 16.85 - $temp`` from the run temperature. The through line now reads NF = 0.000 dB at -40, 27 and 85 C (scratch esd runs, not kept), and the rf bench in `signoff run signoff/lerret.toml` gives NF = 2.45 dB at tt on the schematic. The rfmeas tests keep a deck (tests/cases/source_temp.sp) that pins the 317 K behaviour, so a change in ngspice shows up.
