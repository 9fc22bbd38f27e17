Extraction splits the RF transistors into single fingers
========================================================

signoff's extraction of lna_core keeps M1 and M2 on the RF model (rfmode=1), but writes them as 15 and 16 separate one-finger devices. With that netlist the whole IP read NF 2.11 dB and gain 19.24 dB at tt, against 3.01 dB and 18.16 dB on the schematic (`signoff sim` of the rf bench with a scratch copy of signoff/lerret.toml, all six cells extracted).

Cause. The RF card counts several terms once per device rather than per finger. Its gate resistance (rgo, 40 ohm) is divided among fifteen devices in parallel, a length term applies only below three fingers, and the bulk and well resistors scale with ng/w. For M1 alone at tt the split raised the input capacitance from 264 fF to 353 fF and dropped the input resistance from 42.8 ohm to 5.6 ohm (scratch runs of the extracted device against one ng=15 device). The kit's card was fitted to multi-finger devices as the generator draws them, so we take the merged device as the one to trust.

Fix. `make extracted` runs `signoff extract` on lna_core and merges the fingers of each RF transistor back into the schematic's multi-finger device with layout/merge_rf_fingers.py. The merged device keeps the extraction's drain and source areas and perimeters, pre_layout=0 and every wiring capacitor. Both signoff/lerret.toml and signoff/lna_core.toml simulate that netlist through their `extracted` key, and signoff checks it against the schematic. With it the whole IP reads NF 2.85 dB and gain 19.49 dB at tt (same kind of run). The difference to the schematic comes from pre_layout=0, which drops the schematic's estimate of layout capacitance in favour of the extracted wiring. The tool finding stays open in signoff/pending.
