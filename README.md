# lerret-tank

lerret-tank is the 2.45 GHz low-noise amplifier input of a low-power transceiver on IHP SG13G2, with its ESD protection. The RF pad is guarded by the LCD impedance-isolation structure of Ker and Hsiao ("Impedance-Isolation Technique for ESD Protection Design in RF Integrated Circuits", Section 3): a parallel LC tank sits between the pad and each ESD diode and is tuned just under the band, so the diodes' junction capacitance is largely hidden from the input match. The diodes are gate-tied sg13_lv transistors used for their drain junctions, an RC-triggered rail clamp carries the current between the rails, and an inductively degenerated cascode LNA on the kit's RF transistor model follows. Its bias comes from a trimmed mirror on a 100 uA reference, and an enable pin powers the mirror down, grounds the gate and turns the cascode off. The main figure is the noise figure at the pad, ESD network included.

## Block diagram

```
                 VDD                       VDD                VDD
                  |                         |                  |
                 DP1                    rail_clamp          Ld || RL
                  | AP                      |                  |
         +-- LT1 || CT1                    VSS        OUT -----+---- M2 (gate from ENI, CCAS to VSS)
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

## Results

Every figure below comes from the extracted layout of all six leaf cells, with lna_core's RF transistors merged back into multi-finger devices (doc/notes/rf-finger-extraction.rst). They were printed by `.ci/run` on a clean clone of commit aeba8d3, which runs `signoff run signoff/lerret.toml` and `signoff run signoff/CELL.toml` for each cell. The run's table is build/signoff/lerret/spec/table.md, and the other figures are in each bench's run and post logs under build/signoff/lerret/spec/.

| figure | bench | at tt | worst, at corner | specification's limit |
|---|---|---|---|---|
| gain against the available voltage, worst of 2.40 to 2.48 GHz | rf | 19.49 dB | 18.72 dB, ff_hot | at least 14 dB |
| noise figure at the pad, worst of band | rf | 2.85 dB | 3.43 dB, ff_hot | at most 4.0 dB (stretch 3.0 dB at tt) |
| S11, worst of band | rf | -17.2 dB | -16.4 dB, ff_cold | at most -8 dB |
| gain over 16 mismatch samples | rf | 19.47 to 19.78 dB | 19.47 dB, sample 5 | at least 14 dB |
| least mu, 0.1 to 10 GHz | stability | 1.45 | 1.41, ss_cold | at least 1.0 |
| LCD network loss, worst of band | esd | 0.33 dB | 0.44 dB, ff_hot | at most 1.0 dB |
| LCD network noise figure | esd | 0.33 dB | 0.53 dB, ff_hot | |
| conventional reference loss and noise figure | esd | 0.42 dB, 0.00 dB | 0.52 dB, ss_hot | |
| LCD and conventional pad susceptance, greatest in band | esd | 3.1 mS, 12.6 mS | 4.4 mS, 14.1 mS, ss_hot | |
| ESD diode junctions, both together | esd | 770 fF | 681 fF, ff_cold | at least 600 fF |
| pad peak under the 8 V zap | zap | 3.32 V | 3.38 V, ss_cold | at most 4.5 V |
| M1 gate peak under the zap | zap | 2.89 V | 2.97 V, ss_cold | |
| supply power, enabled | power | 8.15 mW | | at most 10 mW at tt |
| supply power over 16 mismatch samples | power | 7.86 to 8.59 mW | 8.59 mW, sample 11 | at most 10 mW |
| tone gain from power-up and enable, -40 dBm | function | 19.43 dB | 18.66 dB, ff_hot | at least 14 dB |
| supply current peak with EN low during the ramp | function | 0.004 mA | 0.014 mA, ff_hot | |
| EN rise to gate bias within 2 % | function | 458 ns | 711 ns, ss_cold | |
| IIP3 | model | not built yet | | at least -12 dBm |

The noise of each device group at 2.45 GHz, from the rf bench of the same run, as a share of the output noise:

| corner | source | M1 | M2 | Lg | RL | ESD network | Ls, Ld, bias, rest |
|---|---|---|---|---|---|---|---|
| tt | 52.4 % | 21.4 % | 2.5 % | 14.0 % | 4.1 % | 3.5 % | 2.1 % |
| ff_hot | 46.3 % | 23.5 % | 2.5 % | 15.1 % | 4.8 % | 5.0 % | 2.8 % |

Lg's series resistance is the largest term after the source and M1, because every inductor has a Q of 10. On the schematic the same design reads NF 3.01 dB and gain 18.16 dB at tt, and NF 3.63 dB at ff_hot (`signoff sim signoff/lerret.toml rf --corner CORNER --schematic`). The extraction sets pre_layout=0, which drops the model's own estimate of layout capacitance in favour of the extracted wiring.

The kit's junction model has no series or substrate resistance, so the conventional double diode costs almost no noise figure here and its loss is close to the LCD network's. What the LCD buys in this kit is the isolation of the pad susceptance, which keeps the input match steady over the corners.

Each drawn cell has its own configuration with zero DRC errors, an LVS match and one row on the block alone. In the same run:

| cell | row | worst, at corner | limit | area |
|---|---|---|---|---|
| esd_diodes | drain junctions of DN1 and DP1 | 681 fF, ff_cold | at least 600 fF | 2961 um2 |
| esd_tanks | CT1 and CT2 at 2.44 GHz | 689 fF, ff_cold | 675 to 869 fF | 1474 um2 |
| rail_clamp | VDD with 100 mA stepped in | 1.18 V, ss_hot | at most 2.6 V | 1857 um2 |
| rail_clamp | clamp current in a 1 us ramp | 0.012 mA, ff_hot | at most 0.05 mA | |
| lna_core | core gain at 2.45 GHz | 19.48 dB, ff_hot | at least 15 dB | 9305 um2 |
| bias_mirror | M1 copy current at code 01 | 6.37 to 7.05 mA | 5 to 8.2 mA | 3004 um2 |
| enable_ctl | supply current with EN low | 0.006 uA, ff_hot | at most 50 uA | 162 um2 |

The rail_clamp rows also run at a sixth corner, fast devices at 1.32 V and -40 C with wcs passives, where the first trigger turned the clamp on during power-up (doc/notes/clamp-trigger-crossing.rst). The other crossings of the ranges are in doc/crossings.rst, made by `make crossings` outside CI. The drawn core is shown in doc/layout.png, made by `make picture`.

Two faults are planted in copies of the project, and CI checks that each is caught. The rail clamp's trigger R and C exchanged, in the schematic and the layout together, is caught by the clamp voltage row of signoff/rail_clamp.toml. DN1's gate strapped to its drain in the layout is caught by LVS of esd_diodes.

Still open, as signoff/pending lists, are the IIP3 and model agreement rows, which need the behavioural model, the RL fault, the transistor two-tone run and the datasheet. A tool finding stays open too. signoff's own extraction splits M1 and M2 into one-finger devices, on which the RF card reads NF 0.74 dB low at tt, so every configuration simulates lna_core from the netlist with the fingers merged back.

## Setup and use

The kit (IHP SG13G2 under `PDK_ROOT`, default /opt/pdk), ngspice, xschem, Magic, Netgen, KLayout with its Python module and the sign-off command `signoff` must be installed. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Set up (measurement package, netlists from the xschem cells, the layout and lna_core's extraction):

    python3 -m pip install -e '.[test]' && make netlists layout extracted

Run every bench once at the typical corner:

    make typical

Run the tests of the measurement code:

    make test

`make signoff` runs the whole circuit's sign-off (all corners and mismatch samples). CI runs `.ci/run`, which builds everything and runs `signoff run` on every configuration in signoff/. `make crossings` and `make picture` are outside CI.

## Layout of the project

| folder | contents |
|---|---|
| design/ | leaf cells as xschem schematics and symbols, SPICE parents (ind_q10, esd_lcd, esd_conv, lerret_tank) |
| layout/ | draw.tcl, the Magic script that draws the six leaf cells, the RF finger merge and the picture script |
| benches/ | ngspice decks, the post scripts that turn their output into figures, and the crossings script |
| rfmeas/ | Python measurement code on scikit-rf: S-parameters, gain, noise figure, mu, tone amplitude, noise shares, settling |
| tests/ | pytest tests of rfmeas and the finger merge, own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the whole circuit and of each cell, the locked limits and the list of open items |
| doc/ | design review, crossings, layout picture and design notes |
