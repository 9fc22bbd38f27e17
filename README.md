# lerret-tank

lerret-tank is the 2.45 GHz low-noise amplifier input of a low-power transceiver on IHP SG13G2, with its ESD protection. The RF pad is guarded by the LCD impedance-isolation structure of Ker and Hsiao ("Impedance-Isolation Technique for ESD Protection Design in RF Integrated Circuits", Section 3): a parallel LC tank sits between the pad and each ESD diode and is tuned just under the band, so the diodes' junction capacitance is largely hidden from the input match. The diodes are gate-tied sg13_lv transistors used for their drain junctions, an RC-triggered rail clamp carries the current between the rails, and an inductively degenerated cascode LNA on the kit's RF transistor model follows. Its bias comes from a trimmed mirror on a 100 uA reference, and an enable pin powers the mirror down, grounds the gate and turns the cascode off. For a 2 kV human-body-model discharge, secondary diodes hold M1's gate within a diode drop of the rails, and the rail clamp's 1500 um BigFET stays on for over a microsecond after its detector fires. The main figure is the noise figure at the pad, ESD network included.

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

## Results

Every figure below comes from the extracted layout of all seven leaf cells, with lna_core's RF transistors merged back into multi-finger devices (doc/notes/rf-finger-extraction.rst), except IIP3 and the model agreement, which come from the behavioural model fitted to that extraction. They were printed by `.ci/run` on a clean clone of commit e9b04e6, which runs `signoff run` on signoff/lerret.toml and on each cell's signoff/CELL.toml through `make signoff`. Every configuration ends SIGNOFF PASS, and the run took about 10 minutes on 8 cores (130 bench runs, 2147 s of simulation). The run's table is build/signoff/lerret/spec/table.md, and each bench's figures are in its run and post logs under build/signoff/lerret/spec/.

| row of the specification | bench | at tt | worst, at corner | limit |
|---|---|---|---|---|
| gain against the available voltage, worst of 2.40 to 2.48 GHz | rf | 19.48 dB | 18.72 dB, ff_hot | at least 14 dB |
| noise figure at the pad, worst of band | rf | 2.85 dB | 3.43 dB, ff_hot | at most 4.0 dB (stretch 3.0 dB at tt) |
| S11, worst of band | rf | -17.6 dB | -16.8 dB, ff_cold | at most -8 dB |
| gain over 16 mismatch samples | rf | 19.33 to 19.86 dB | 19.33 dB, sample 3 | at least 14 dB |
| least mu, 0.1 to 10 GHz | stability | 1.46 | 1.42, ss_cold | at least 1.0 |
| LCD network loss, worst of band | esd | 0.33 dB | 0.44 dB, ff_hot | at most 1.0 dB |
| ESD diode junctions, both together | esd | 770 fF | 681 fF, ff_cold | at least 600 fF |
| pad peak under the 8 V zap | zap | 3.06 V | 3.14 V, ss_cold | at most 4.5 V |
| supply power, enabled | power | 8.15 mW | 8.47 mW, mismatch sample 14 | at most 10 mW at tt |
| tone gain from power-up and enable, -40 dBm | function | 19.42 dB | 18.66 dB, ff_hot | at least 14 dB |
| IIP3, model | model | -3.48 dBm | | at least -12 dBm at tt |
| model gain against the transistors' at 2.45 GHz | model | 0.023 dB | 0.023 dB, ss_hot | at most 0.5 dB |

Beyond the specification, the project holds a 2 kV human-body-model discharge (100 pF, 1.5 kohm, 7.5 uH) in five modes to its own rows in signoff/lerret.toml, from the same run. PS and ND run at every corner, NS, PD and the rail mode at tt, and `make hbm` runs every mode at every corner (doc/hbm.rst).

| own row, 2 kV | modes | worst, at mode and corner | limit |
|---|---|---|---|
| M1's gate to source | all five | 2.62 V, PS at ss_hot | at most 4.5 V |
| VDD to VSS | all five | 1.80 V, ND at ss_hot | at most 4.5 V |
| peak current per um of drain perimeter, ESD and secondary diodes | all five | 8.91 mA/um, DG1 or DG2 in ND at ss_cold | at most 23 mA/um |

The pad reaches 13.5 to 17 V in the four pad modes. It is printed but not bound, because the kit's junctions have no breakdown or snapback and turn linear above IMAX (see the datasheet).

doc/datasheet.md gives the pins, the operating conditions, the margins, the trim codes, the noise budget, the 2 kV figures by mode, the LCD against the conventional double diode, the changes from the 0.25 um original and the plots.

## Setup

The kit (IHP SG13G2 under `PDK_ROOT`, default /opt/pdk), ngspice, xschem, Magic, Netgen, KLayout with its Python module, OpenVAF and the sign-off command `signoff` must be installed. `signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Install the Python package, build the netlists, the model, the layout and lna_core's extraction, and run every bench once at the typical corner:

    python3 -m pip install -e '.[test,plots]' && make typical

Run the tests:

    make test

## Other targets

| target | what it does | in CI |
|---|---|---|
| `make signoff` | `signoff run` on every configuration in signoff/: the whole circuit at all corners with its mismatch samples and planted faults, and each drawn cell | yes, through `.ci/run` |
| `make hbm` | every 2 kV mode at every corner, writes doc/hbm.rst | no (PS and ND at every corner and the other modes at tt are in `make signoff`) |
| `make crossings` | the whole circuit's benches at three crossings of the ranges, writes doc/crossings.rst | no |
| `make two-tone` | the transistor two-tone at tt beside the model's IIP3, writes doc/two-tone.rst | no |
| `make conv-reference` | the rf bench with esd_conv in place of esd_lcd, writes doc/conv-reference.rst | no |
| `make touchstone` | 50 ohm Touchstone files of each ESD network alone and of the whole IP on both tops at every corner, writes build/touchstone/, which is not committed | no |
| `make plots` | the datasheet's plots in doc/plots/ | no |
| `make picture` | doc/layout.png | no |

CI runs `.ci/run`, which installs the package into a virtual environment under build/, builds everything with `make`, runs `make test` and runs `make signoff`.

Four faults are planted in copies of the project, and CI checks that each is caught. The rail clamp's trigger R and C exchanged, in the schematic and the layout together, is caught by the clamp voltage row of signoff/rail_clamp.toml. DN1's gate strapped to its drain in the layout is caught by LVS of esd_diodes. RL left out of lna_core, in the schematic and the layout, is caught by the IIP3 row through the model. DG1, the gate's diode to VSS, left out of gate_diodes in the schematic and the layout, is caught by the 2 kV gate row in ND mode.

Still open in signoff/pending are a tool finding and the variant. signoff's own extraction splits M1 and M2 into one-finger devices, on which the RF card reads NF 0.74 dB low at tt, so every configuration simulates lna_core from the netlist with the fingers merged back. The distributed-diode wideband variant, the specification's other later work, is not built yet, and its cell esd_section and top level lerret_wide stand in the list.

The specification names OpenVAF. The machine's `openvaf` is the OpenVAF-reloaded build, which stands in for it. Every other package that the specification names (ngspice, xschem, Magic, scikit-rf) is used as named.

## Layout of the project

| folder | contents |
|---|---|
| design/ | leaf cells as xschem schematics and symbols, SPICE parents (ind_q10, esd_lcd, esd_conv, lerret_tank) |
| model/ | the behavioural model in Verilog-A |
| layout/ | draw.tcl, the Magic script that draws the seven leaf cells, the RF finger merge and the picture script |
| benches/ | ngspice decks, the post scripts that turn their output into figures, the model bench and the scripts of the recorded runs and plots |
| rfmeas/ | Python measurement code on scikit-rf: S-parameters, gain, noise figure, mu, tone amplitude, two-tone intercept, compression, the model fit, noise shares, settling, the human-body-model discharge waveform |
| tests/ | pytest tests of rfmeas and the finger merge, own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the whole circuit and of each cell, the locked limits and the list of open items |
| doc/ | datasheet, design review, recorded runs, plots, layout picture and design notes |
