Source resistor noise at the wrong temperature
==============================================

The first rf run gave NF = 2.71 dB at typical, and a plain 50 ohm through line in the esd bench read 0.39 dB where it must read 0 dB.

Cause. The source resistor was given ``temp=16.85``. In the installed ngspice a resistor with an instance ``temp`` keeps its resistance at that temperature but makes its .noise at that value plus 300 K, so the source ran at about 317 K at every corner.

Fix. The benches set the source with ``alter RSOURCE dtemp = 16.85 - $temp`` from the run temperature. The through line now reads NF = 0.000 dB at -40, 27 and 85 C (esd bench scratch runs), and the same rf run at tt gives NF = 2.45 dB. The rfmeas tests keep a deck (tests/cases/source_temp.sp) that pins the 317 K behaviour, so a change in ngspice shows up.
