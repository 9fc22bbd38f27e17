# lerret-tank

lerret-tank is the 2.45 GHz low-noise amplifier input of a low-power transceiver on IHP SG13G2, with its ESD protection. The RF pad is guarded by the LCD impedance-isolation structure of Ker and Hsiao ("Impedance-Isolation Technique for ESD Protection Design in RF Integrated Circuits", Section 3): a parallel LC tank sits between the pad and each ESD diode and is tuned just under the band, so the diodes' junction capacitance is largely hidden from the input match. The diodes are gate-tied sg13_lv transistors used for their drain junctions, an RC-triggered rail clamp carries the current between the rails, and an inductively degenerated cascode LNA on the kit's RF transistor model follows. Its bias comes from a trimmed mirror on a 100 uA reference, and an enable pin powers the mirror down, grounds the gate and turns the cascode off. For a 2 kV human-body-model discharge, secondary diodes hold M1's gate within a diode drop of the rails, the rail clamp's 1500 um BigFET stays on for over a microsecond after its detector fires, and CB and the tank capacitors are each two MIM capacitors in series, so that none sees more than about half the pad's voltage. For a charged-device discharge, which finds no current in the tank inductors at contact, the tank top has the kit's 4 kV ESD diodes directly on the pad (cdm_diodes), and the clamp's BigFET gate is coupled to VDD so that it turns on within the edge. The main figure is the noise figure at the pad, ESD network included.

The IP comes in two tops with the same pins, LNA, bias, enable, clamp and secondary diodes. lerret_tank (design/lerret_tank.spice) has the LCD tanks. lerret_wide (design/lerret_wide.spice) has a distributed ESD line in their place, after the distributed ESD protection diodes of the review of low-capacitance RF ESD protection (Section II): eight esd_section cells, each a gate-tied NMOS and PMOS, split into half sections at the ends and pairs at three inner nodes, with 0.62 nH inductors between the nodes, so that the line is a 50 ohm artificial transmission line up to about 25 GHz. The line is matched from 0.1 to 10 GHz, and its small inductors carry the ESD current with under 1 ohm each where LT has 9.7 ohm.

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
 Cpad    |       DN1                                                GATE ---- DG2 to VDD
         |        |                                                  |   \
         |       VSS                                                 |    DG1 to VSS (gate_diodes)
         +---- CB ---- Lg -------------------------------------------+
                                                                     RB
 IREF -------- bias_mirror ---- NB ----------------------------------+
 TRIM1:0 ---------+   |
 EN ------------ enable_ctl
```

The wide top replaces everything left of CB:

```
 RFIN ---+--- L ---+--- L ---+--- L ---+--- L ---+---- CB ---- Lg ---- GATE
 (pad)   |         |         |         |         |     (RFI)
 Cpad  1 x S     2 x S     2 x S     2 x S     1 x S        S = esd_section, DS1 to VSS and DS2 to VDD
                                                            L = 0.62 nH, Q of 10
```

## Results

Every figure below comes from the extracted layout of every leaf cell that the bench instantiates, with lna_core's RF transistors merged back into multi-finger devices (doc/notes/rf-finger-extraction.rst), except IIP3 and the model agreement, which come from the behavioural model fitted to that extraction. They were printed by `.ci/run` on a clean clone of commit 200eb22 with an empty HOME, which runs `signoff run` on signoff/lerret.toml once for each top (`-D variant=tank` and `-D variant=wide`) and on each cell's signoff/CELL.toml through `make signoff`. Every configuration ends SIGNOFF PASS, and the run took about 24 minutes on 8 cores (246 bench runs, 4735 s of simulation). Each top's table is build/signoff/lerret-TOP/spec/table.md, and each bench's figures are in its run and post logs under build/signoff/lerret-TOP/spec/. The rail clamp's hold was then strengthened (doc/notes/clamp-hold-crossing.rst), which changed the netlist's device order and so the mismatch draws: the two rows over mismatch samples come from `signoff sim signoff/lerret.toml BENCH -D variant=TOP` on commit b3d60de (rf at tt, power at all corners, each with its 16 samples).

| row of the specification | bench | tank, tt | tank, worst | wide, tt | wide, worst | limit |
|---|---|---|---|---|---|---|
| gain against the available voltage, worst of 2.40 to 2.48 GHz | rf | 19.25 dB | 18.50 dB, ff_hot | 19.41 dB | 18.70 dB, ff_hot | at least 14 dB |
| noise figure at the pad, worst of band | rf | 3.03 dB | 3.61 dB, ff_hot | 2.85 dB | 3.38 dB, ss_hot | at most 4.0 dB (stretch 3.0 dB at tt) |
| S11, worst of band | rf | -17.4 dB | -16.2 dB, ff_cold | -19.7 dB | -16.5 dB, ff_cold | at most -8 dB |
| gain over 16 mismatch samples | rf | 19.15 to 19.54 dB | 19.15 dB, sample 1 | 19.26 to 19.65 dB | 19.26 dB, sample 6 | at least 14 dB |
| least mu, 0.1 to 10 GHz | stability | 1.62 | 1.58, ss_cold | 1.63 | 1.59, ss_cold | at least 1.0 |
| ESD network loss, worst of band | esd | 0.35 dB | 0.46 dB, ff_hot | 0.33 dB | 0.34 dB, ss_hot | at most 1.0 dB |
| ESD diode junctions, all together, wiring excluded | esd | 853 fF | 757 fF, ff_cold | 851 fF | 749 fF, ff_cold | at least 600 fF |
| pad peak under the 8 V zap | zap | 2.07 V | 2.18 V, ss_cold | 1.87 V | 1.93 V, ss_cold | at most 4.5 V |
| supply power, enabled | power | 8.14 mW | 8.28 mW, mismatch sample 13 | 8.14 mW | 8.28 mW, mismatch sample 8 | at most 10 mW at tt |
| tone gain from power-up and enable, -40 dBm | function | 19.27 dB | 18.52 dB, ff_hot | 19.43 dB | 18.72 dB, ff_hot | at least 14 dB |
| IIP3, model | model | -3.27 dBm | | -3.43 dBm | | at least -12 dBm at tt |
| model gain against the transistors' at 2.45 GHz | model | 0.025 dB | 0.026 dB, ss_hot | 0.028 dB | 0.033 dB, ff_hot | at most 0.5 dB |

The tank top misses the stretch noise figure by 0.03 dB, the cost of the CDM pair on its pad and of CB's 1.5 Mohm bleed, and signoff/pending lists it. The tank top's junction row counts the CDM pair's 102 fF at ff_cold.

On the wide top the esd rows read the distributed line between 50 ohm ports, and the junction row counts the drain junctions of all eight sections. Its own rows hold the line alone from 0.1 to 10 GHz: the loss is at most 0.42 dB (ss_hot, limit 1.0 dB) and S11 at most -21.1 dB (ff_cold, limit -10 dB).

Beyond the specification, the project holds a 2 kV human-body-model discharge (100 pF, 1.5 kohm, 7.5 uH) to its own rows in signoff/lerret/TOP.toml, from the same run. The source is charged so that it gives 1.48 A into a short, the top of the standard's window for 2 kV. On the tank top PS and ND run at every corner and NS, PD and the rail mode at tt. On the wide top PS and ND run at tt. `make hbm` runs every mode of the tank top and PS and ND of the wide top at every corner (doc/hbm.rst).

| own row, 2 kV at 1.48 A | tank, worst of five modes | wide, worst of PS and ND at tt | limit |
|---|---|---|---|
| M1's gate to source | 2.81 V, PS at ss_hot | 2.26 V, PS | at most 4.5 V |
| VDD to VSS | 2.05 V, rail mode at ss_hot | 1.69 V, PS and ND | at most 4.5 V |
| peak current per um of drain perimeter, ESD and secondary diodes | 2.20 mA/um, DN1 in NS and ND at ss_cold | 16.7 mA/um, DS1 of the worst section in ND | at most 23 mA/um |
| largest peak across any MIM capacitor | 2.81 V, PS at ss_hot | 2.26 V, PS | at most 15 V |

With the CDM pair on its pad, the tank top's pad reaches at most 7.53 V (PS at ss_hot) where it reached 17.5 to 20.2 V before, and the wide top's 5.98 V. The pad is printed but not bound, because the kit's MOS junctions have no breakdown or snapback and turn linear above IMAX. The idle gate-tied diode's oxide sees its drain, 7.53 V on the tank top and 5.98 V on the wide top, which no run can judge against silicon, and signoff/pending keeps that open (see the datasheet).

A 500 V charged-device discharge runs in both polarities at every corner on both tops (benches/cdm_source.spice, doc/cdm.rst from `make cdm` on commit dcd81ff). The die's 6.8 pF to the field plate is split between the rails, and RFIN is touched. The own rows hold M1's gate to source and VDD to VSS to 4.5 V and every MIM to 15 V.

| own row, 500 V CDM | tank, worst | wide, worst | limit |
|---|---|---|---|
| M1's gate to source | 4.06 V, die negative at ss_hot | 4.40 V, die negative at ss_hot | at most 4.5 V |
| VDD to VSS | 2.93 V, die positive at ss_hot | 3.21 V, die positive at ss_hot | at most 4.5 V |
| largest peak across any MIM capacitor | 8.78 V, die negative at ff_cold | 4.40 V, die negative at ss_hot | at most 15 V |

The drawn metal that carries the discharge is held to the kit's own 2 kV pad diode, at most 0.36 A per um2 of metal cross-section, 5.8 mA per contact and 18.5 mA per via cut, at each terminal's peak from `make hbm`. layout/esd_paths.py reads every terminal of esd_diodes, esd_section, gate_diodes, rail_clamp and cdm_diodes from the GDS, and `make test` fails if one is over. All are within the limits at the currents of `make hbm` on commit b3d60de (datasheet, Layout). No path is held at the CDM peak, for which the kit gives no rating.

The datasheet offers every trim code, so four own rows hold the supply power at each code to 10 mW at tt. It reads 7.82 to 8.99 mW on both tops, the most at code 11 (`signoff sim signoff/lerret.toml trim --corner tt` on commit f8db144 and the CI run on 81d3c33, extracted). Three more own rows hold the IP beyond the specification. The disabled VDD current is at most 7.30 uA (wide top, ff_hot, limit 10 uA, power bench on commit b3d60de), most of it the rail clamp's leakage, while the IP still sinks IREF's 100 uA. M1's gate settles within 1 % of its operating point 909 ns after EN at worst (ss_cold, limit 1 us). The rail clamp lets go within 2.43 us of a 10 ns power-up edge through 0.5, 10 or 20 ohm or from a 20 mA limited supply, at every corner of signoff/rail_clamp.toml (limit 5 us, edge bench on commit b3d60de). That configuration runs the clamp's rows at eight corners, three of them crossings: fast devices at 1.32 V with wcs passives, at -40 C and 85 C, where the ramp row reads 0.027 mA at worst (85 C, doc/notes/clamp-ramp-hot-crossing.rst), and slow devices at -40 C with bcs passives, where the detector's pulse is shortest and the hold under a 100 mA step lasts 1241 ns against 500 ns (doc/notes/clamp-hold-crossing.rst).

doc/datasheet.md gives the pins, the operating conditions, the margins, the trim codes, the noise budget, the 2 kV figures by mode, the ESD current paths in the layout, the three ESD networks side by side, the wide top, the Touchstone views, the changes from the 0.25 um original and the plots.

## Setup

The kit (IHP SG13G2 under `PDK_ROOT`, default /opt/pdk), ngspice, xschem, Magic, Netgen, KLayout, OpenVAF and the sign-off command `signoff` must be installed, with Python 3.11 or later. `signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The Makefile builds its own virtual environment in build/venv, with every package that pyproject.toml declares (KLayout's Python module among them) and no site packages, and runs every Python step and every `signoff` call from the Makefile in it. Where Debian's Python lacks venv, it installs python3-venv with apt-get. Build the environment, the netlists, the model, the layout and lna_core's extraction, and run every bench once at the typical corner on both tops:

    make typical

Each top is signed off as a variant of signoff/lerret.toml. The tank top is its default, and the wide top is chosen with `-D variant=wide`, for a whole run or for one bench:

    signoff run signoff/lerret.toml -D variant=wide
    signoff sim signoff/lerret.toml rf --corner tt -D variant=wide

A `signoff` call outside the Makefile runs its post scripts with the `python3` on PATH, so put build/venv/bin first there (`. build/venv/bin/activate`).

Run the tests:

    make test

## Other targets

| target | what it does | in CI |
|---|---|---|
| `make signoff` | `signoff run` on every configuration in signoff/: the whole circuit of each top at all corners with its mismatch samples, the planted faults, and each drawn cell | yes, through `.ci/run` |
| `make hbm` | every 2 kV mode of the tank top and PS and ND of the wide top at every corner, writes doc/hbm.rst and each drawn ESD terminal's peak current to layout/esd_currents.toml | no (the modes and corners of the 2 kV rows are in `make signoff`) |
| `make esd-paths` | reads every drawn ESD terminal's path from its pin in the GDS and prints contacts, via cuts and the least metal cross-section at that current | yes, through `make test` |
| `make crossings` | the whole circuit's benches on both tops and each cell's bench at three crossings of the ranges, writes doc/crossings.rst | no |
| `make two-tone` | the transistor two-tone at tt beside the model's IIP3, writes doc/two-tone.rst | no |
| `make conv-reference` | the rf bench of the whole IP with each of the three ESD networks (LCD, distributed, conventional), writes doc/conv-reference.rst | no |
| `make touchstone` | 50 ohm Touchstone files of each ESD network alone and of the whole IP on both tops at every corner, writes build/touchstone/, which is not committed | no |
| `make plots` | the datasheet's plots in doc/plots/, the three networks alone among them | no |
| `make cdm` | both CDM polarities of both tops at every corner, as CI runs them, writes doc/cdm.rst | no (the same runs are in `make signoff`) |
| `make picture` | doc/layout.png | no |

CI runs `.ci/run`, which builds everything with `make` (the virtual environment under build/ first), runs `make test` and runs `make signoff`.

Five faults are planted in copies of the project, and CI checks that each is caught. The rail clamp's trigger R and C exchanged, in the schematic and the layout together, is caught by the ramp current row of signoff/rail_clamp.toml at every corner, because the trigger then sits at VSS once VDD is up and the clamp shorts the supply. DN1's gate strapped to its drain in the layout is caught by LVS of esd_diodes. RL left out of lna_core, in the schematic and the layout, is caught by the IIP3 row through the model. DG1, the gate's diode to VSS, left out of gate_diodes in the schematic and the layout, is caught by the CDM gate row with the die charged positive. The CDM pair left out of the tank top is caught by the CDM MIM row in the same polarity. The last three are listed in signoff/lerret/tank.toml and run with the tank top, because both tops share lna_core and gate_diodes.

signoff/pending lists what stays open: two tool findings (the RF finger split, and the kit's ESD cells, which Magic cannot extract), the idle diodes' oxide under 2 kV and CDM, the stretch NF, the CDM pair's metal at the CDM peak, and the CDM source's figures, which were not checked against the standard's text here. signoff's own extraction splits M1 and M2 into one-finger devices, on which the RF card reads NF 0.74 dB low at tt, so every configuration simulates lna_core from the netlist with the fingers merged back.

The specification names OpenVAF. The machine's `openvaf` is the OpenVAF-reloaded build, which stands in for it. Every other package that the specification names (ngspice, xschem, Magic, scikit-rf) is used as named.

## Layout of the project

| folder | contents |
|---|---|
| design/ | leaf cells as xschem schematics and symbols, SPICE parents (ind_q10, esd_lcd, esd_dist, esd_conv, and the tops lerret_tank and lerret_wide) |
| model/ | the behavioural model in Verilog-A |
| layout/ | draw.tcl, the Magic script that draws the nine leaf cells and writes the CDM pair's extraction, the RF finger merge, the ESD current-path reader esd_paths.py with its currents and the picture script |
| benches/ | ngspice decks, with each whole-circuit bench as a body (BENCH.inc) and a short deck for each top in tank/ and wide/, the post scripts that turn their output into figures, and the model bench |
| records/ | scripts of the runs recorded for the datasheet (make plots, crossings, conv-reference, two-tone, hbm, cdm, touchstone) and their shared helpers in recorded.py |
| rfmeas/ | Python measurement code on scikit-rf: S-parameters, gain, noise figure, mu, tone amplitude, two-tone intercept, compression, the model fit, noise shares, settling, the human-body-model and charged-device discharge waveforms, Touchstone files |
| tests/ | pytest tests of rfmeas, the esd post script and the finger merge, own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the whole circuit (lerret.toml, with each top's own part in lerret/) and of each cell, the locked limits and the list of open items |
| doc/ | datasheet, design review, recorded runs, plots, layout picture and design notes |
