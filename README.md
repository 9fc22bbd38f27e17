# lerret-tank

lerret-tank is the 2.45 GHz low-noise amplifier input of a low-power transceiver on IHP SG13G2, with its ESD protection. The RF pad is guarded by the LCD impedance-isolation structure of Ker and Hsiao ("Impedance-Isolation Technique for ESD Protection Design in RF Integrated Circuits", Section 3): a parallel LC tank sits between the pad and each ESD diode and is tuned just under the band, so the diodes' junction capacitance is largely hidden from the input match. The diodes are gate-tied sg13_lv transistors used for their drain junctions, an RC-triggered rail clamp carries the current between the rails, and an inductively degenerated cascode LNA follows. Its bias comes from a trimmed mirror on a 100 uA reference, and an enable pin powers the mirror down and grounds the gate. The main figure is the noise figure at the pad, ESD network included.

## Block diagram

```
                 VDD                       VDD                VDD
                  |                         |                  |
                 DP1                    rail_clamp          Ld || RL
                  | AP                      |                  |
         +-- LT1 || CT1                    VSS        OUT -----+---- M2 (gate at VDD)
         |                                                           |
 RFIN ---+-- LT2 || CT2                                              M1 ---- Ls ---- VSS
 (pad)   |        | KN                                               |
 Cpad    |       DN1                                                GATE
         |        |                                                  |
         |       VSS                                                 |
         +---- CB ---- Lg -------------------------------------------+
                                                                     RB
 IREF -------- bias_mirror ---- NB ----------------------------------+
 TRIM1:0 ---------+   |
 EN ------------ enable_ctl
```

| pin | direction | function |
|---|---|---|
| RFIN | in | RF pad, 50 ohm source, DC at 0 V |
| OUT | out | cascode drain near VDD, loaded by 200 fF in parallel with 2 kohm |
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| EN | in | 1.2 V CMOS, high enables |
| TRIM1, TRIM0 | in | 1.2 V CMOS, mirror ratio code, nominal 01 |
| IREF | in | 100 uA sunk into the IP |

## Results at typical

All figures below are from the schematic (xschem netlists of the six leaf cells, no layout yet), at the tt corner (1.2 V, 27 C), printed by the run `signoff run signoff/lerret.toml`. The same run holds every row at the four other corners. The worst corner of each row is in build/signoff/lerret/spec/table.md after a run.

| figure | bench | at tt | specification's limit |
|---|---|---|---|
| gain against the available voltage, worst of 2.40 to 2.48 GHz | rf | 16.84 dB | at least 14 dB |
| noise figure at the pad, worst of band | rf | 2.45 dB | at most 4.0 dB (stretch 3.0 dB) |
| S11, worst of band | rf | -23.8 dB | at most -8 dB |
| gain over 16 mismatch samples, least | rf | 16.67 dB | at least 14 dB |
| least mu, 0.1 to 10 GHz | stability | 1.43 | at least 1.0 |
| LCD network loss, worst of band | esd | 0.33 dB | at most 1.0 dB |
| LCD network noise figure | esd | 0.32 dB | |
| LCD and conventional pad susceptance, greatest in band | esd | 2.9 mS, 12.1 mS | |
| conventional reference loss and noise figure | esd | 0.38 dB, 0.00 dB | |
| ESD diode junctions, both together | esd | 741 fF | at least 600 fF |
| pad capacitance with the conventional diodes | esd | 815 fF | |
| pad peak under the 8 V zap | zap | 3.25 V | at most 4.5 V |
| M1 gate peak under the zap | zap | 2.65 V | |
| clamp current at the end of the pulse | zap | 95 mA | |
| supply power, enabled | power | 5.96 mW | at most 10 mW |
| supply power over 16 mismatch samples, greatest | power | 6.18 mW | at most 10 mW |
| supply current, disabled | power | 0.03 uA | |
| tone gain from power-up and enable, 2.45 GHz, -40 dBm | function | 16.78 dB | at least 14 dB |
| EN rise to gate bias within 2 % | function | 266 ns | |
| clamp current during the 1 us supply ramp | function | 0.014 mA | |
| IIP3 | model | not built yet | at least -12 dBm |

The kit's junction model has no series or substrate resistance, so the conventional double diode costs almost no noise figure here and its loss is close to the LCD network's. What the LCD buys in this kit is the isolation of the pad susceptance. In the same run the esd bench at tt prints, on the schematic, at most 2.9 mS across the band for the LCD network (pad_b_ms) against 12.1 mS for the conventional diodes (conv_pad_b_ms), which keeps the input match steady over the corners.

## Setup and use

The kit (IHP SG13G2 under `PDK_ROOT`, default /opt/pdk), ngspice, xschem and the sign-off command `signoff` must be installed. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Set up (measurement package and netlists from the xschem cells):

    python3 -m pip install -e '.[test]' && make netlists

Run every bench once at the typical corner:

    make typical

Run the tests of the measurement code:

    make test

`make signoff` runs the whole sign-off (all corners and mismatch samples), as CI does with `.ci/run`.

## Layout of the project

| folder | contents |
|---|---|
| design/ | leaf cells as xschem schematics and symbols, SPICE parents (ind_q10, esd_lcd, esd_conv, lerret_tank) |
| benches/ | ngspice decks and the post scripts that turn their output into figures |
| rfmeas/ | Python measurement code on scikit-rf: S-parameters, gain, noise figure, mu, tone amplitude |
| tests/ | pytest tests of rfmeas, own inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/ | design review and design notes |
