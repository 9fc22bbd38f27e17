# lerret-tank datasheet

lerret-tank is the 2.45 GHz low-noise amplifier input of a low-power transceiver on IHP SG13G2, with its ESD protection. A parallel LC tank sits between the RF pad and each ESD diode (the LCD structure of Ker and Hsiao, "Impedance-Isolation Technique for ESD Protection Design in RF Integrated Circuits", Section 3), so the diodes' junction capacitance is largely hidden from the input match. The diodes are the drain junctions of gate-tied sg13_lv transistors, an RC-triggered rail clamp carries the current between the rails, and an inductively degenerated cascode on the kit's RF transistor model amplifies. A mirror from a 100 uA reference biases M1 through an rhigh resistor, two trim pins set the mirror ratio, and EN powers the IP down. A second top, lerret_wide, puts a distributed ESD line in place of the tanks (see Wide top) and keeps every other block.

Every figure below says whether it comes from the extracted layout, the schematic or the behavioural model, and names its run. "Extracted" means that every leaf cell in the bench is simulated from its extracted layout, with lna_core's RF transistors merged back into multi-finger devices (see Open items). The main run is `.ci/run` on a clean clone of commit c09f1c6, which runs `signoff run signoff/lerret.toml -D variant=TOP` for both tops at the five corners and 16 mismatch samples, and both end SIGNOFF PASS. `.ci/run` on a clean clone of commit 81d3c33, after the trim steps were halved, ended SIGNOFF PASS on every configuration and printed the same figures in both tops' performance tables except the rows over mismatch samples, which are given from that run. Other figures of the main run were not compared with it. The rail clamp's trigger was then shortened and its M4 widened (doc/notes/clamp-ramp-hot-crossing.rst). That moved the zap rows, the disabled current and, through the added devices, the mismatch draws, which are given from `signoff sim signoff/lerret.toml BENCH --corner CORNER -D variant=TOP` on commit 920f8ab (zap, power and function at all five corners, rf at tt with its 16 samples), where the other figures of those runs that the tables give read the same. `.ci/run` on a clean clone of commit 200eb22, with that change, ended SIGNOFF PASS on every configuration and printed every row of both performance tables as they are given here, except the disabled current and the rows over mismatch samples. The clamp's M4 was then widened to 30 um and its C2 halved (doc/notes/clamp-hold-crossing.rst). That moved the disabled current and, through the new device order, the mismatch draws, which are given from `signoff sim signoff/lerret.toml BENCH -D variant=TOP` on commit b3d60de (power at all five corners with its 16 samples, rf at tt with its 16 samples), and by at most 0.01 V the 2 kV and CDM records, which are given from `make hbm` on that commit and `make cdm` on commit dcd81ff, which lets the CDM decks take more Newton iterations (doc/notes/cdm-fault-timestep.rst). The zap and function benches on that commit, at all five corners on both tops, print the figures that the tables give. Figures without a top name are the tank top's.

## Pins

| pin | direction | function |
|---|---|---|
| RFIN | in | RF pad, 50 ohm source, DC at 0 V through RPD |
| OUT | out | cascode drain, DC at VDD through Ld, for a load of 200 fF in parallel with 2 kohm |
| VDD, VSS | supply | 1.2 V |
| EN | in | 1.2 V CMOS, high enables |
| TRIM1, TRIM0 | in | 1.2 V CMOS, mirror ratio code, nominal 01 |
| IREF | in | 100 uA sunk into the IP |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.20 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| band | 2.40 | 2.45 | 2.48 | GHz |
| reference current IREF | | 100 | | uA |
| source impedance, noise at 290 K | | 50 | | ohm |
| load | | 200 fF in parallel with 2 kohm | | |

The corners pair the slow process with wcs passives at 1.08 V and the fast process with bcs passives at 1.32 V, each at -40 C and 85 C. The digital pins are driven through 1 kohm with 100 ps edges, and the supply has 0.5 ohm in series, in every bench but the zap.

## Performance

Gain is |v(OUT)| over the source's available voltage, half its EMF. Band figures are the worst of 2.40 to 2.48 GHz.

| row of the specification | limit | typical (tt) | worst, at corner | margin | source |
|---|---|---|---|---|---|
| voltage gain | at least 14 dB | 19.25 dB | 18.50 dB, ff_hot | 4.50 dB | extracted, rf bench |
| noise figure at the pad, ESD included | at most 4.0 dB | 3.03 dB | 3.61 dB, ff_hot | 0.39 dB | extracted, rf bench (.noise) |
| noise figure, stretch | at most 3.0 dB at tt | 3.03 dB | | missed by 0.03 dB | extracted, rf bench |
| S11 | at most -8 dB | -17.4 dB | -16.2 dB, ff_cold | 8.2 dB | extracted, rf bench |
| insertion loss of the ESD network alone | at most 1.0 dB | 0.35 dB | 0.46 dB, ff_hot | 0.54 dB | extracted, esd bench |
| ESD diode junctions at the pad's DC bias, wiring excluded, CDM pair included | at least 600 fF | 853 fF | 757 fF, ff_cold | 157 fF | extracted, esd bench |
| peak pad voltage under the 8 V zap | at most 4.5 V | 2.07 V | 2.18 V, ss_cold | 2.32 V | extracted, zap bench |
| supply power, enabled | at most 10 mW at tt | 8.14 mW | 8.28 mW, mismatch sample 13 | 1.72 mW | extracted, power bench |
| supply power at each trim code (own rows) | at most 10 mW at tt | 7.82 to 8.99 mW | 8.99 mW, code 11 | 1.01 mW | extracted, trim bench (operating point) |
| IIP3 | at least -12 dBm at tt | -3.27 dBm | | 8.73 dB | model, model bench |
| model gain against the transistors' at 2.45 GHz | at most 0.5 dB | 0.025 dB | 0.026 dB, ss_hot | 0.47 dB | model against extracted, model bench |
| gain over 16 mismatch samples | at least 14 dB | 19.15 to 19.54 dB | 19.15 dB, sample 1 | 5.15 dB | extracted, rf bench |
| least stability factor mu, 0.1 to 10 GHz | at least 1.0 | 1.62 | 1.58, ss_cold | 0.58 | extracted, stability bench |
| tone gain from power-up and enable, -40 dBm | at least 14 dB | 19.27 dB | 18.52 dB, ff_hot | 4.52 dB | extracted, function bench (transient) |
| disabled VDD current (own row) | at most 10 uA | 0.11 uA | 7.28 uA, ff_hot | 2.72 uA | extracted, power bench |
| EN to M1's gate within 1 % of its operating point (own row) | at most 1 us | 585 ns | 909 ns, ss_cold | 91 ns | extracted, function bench (transient) |

Every row is met at every corner it is held at, except the stretch noise figure, which gates nothing and stays in signoff/pending. The trim-code power rows and the last two rows are the project's own. The IIP3 row is judged on the model, which reads 5.8 dB lower than a two-tone of the transistors (see Linearity), so its margin is conservative.

The noise figure rose by 0.1 dB at tt when CB and the tank capacitors became series halves for the 2 kV discharge, because the halves' bottom plates load the input (doc/notes/mim-stress.rst). It rose by another 0.08 dB with the CDM pair's 145 to 158 fF on the pad and 0.04 dB with the ends of CB's 1.5 Mohm bleed, and the stretch row is missed by 0.03 dB at tt (doc/notes/tank-retune.rst, doc/notes/cb-bleed-settle.rst).

The power row counts VDD and IREF with the IP enabled. With EN low, the power bench reads the VDD current at every corner, and a second rail_clamp in the same deck, on its own copy of the supply, gives the clamp's share. An own row holds the disabled current to 10 uA.

| corner | VDD current, EN low | of it the rail clamp | IREF current sunk to VSS |
|---|---|---|---|
| tt | 0.11 uA | 0.10 uA | 99.9 uA |
| ss_cold | 0.4 nA | 0.2 nA | 99.9 uA |
| ss_hot | 0.14 uA | 0.13 uA | 99.9 uA |
| ff_cold | 0.03 uA | 0.03 uA | 99.9 uA |
| ff_hot | 7.28 uA | 7.02 uA | 99.9 uA |

These come from the power bench on commit b3d60de (`signoff sim signoff/lerret.toml power -D variant=TOP`, extracted), and the wide top reads the same to within 0.02 uA. With EN low the IP still sinks the whole of IREF to VSS, so the 100 uA reference must be switched off together with EN wherever the disabled current matters.

![Gain, noise figure and S11 from 2.3 to 2.6 GHz](plots/rf_sweep.png)

### Noise budget

The rf bench prints each device group's share of the output noise at 2.45 GHz.

| corner | source | M1 | Lg | RL | ESD network | M2 | Ls, Ld, bias, rest |
|---|---|---|---|---|---|---|---|
| tt | 51.3 % | 21.7 % | 14.7 % | 4.1 % | 3.6 % | 2.5 % | 2.1 % |
| ff_hot | 45.2 % | 24.1 % | 15.6 % | 4.8 % | 5.1 % | 2.5 % | 2.8 % |

Lg's series resistance is the largest term after the source and M1, because every inductor has a Q of 10 at 2.45 GHz. These shares come from the main run, extracted. On the schematic the same design reads NF 3.02 dB at tt and 3.64 dB at ff_hot (`signoff sim signoff/lerret.toml rf --corner CORNER --schematic` on commit 6a78c21).

### Trim codes

| code (TRIM1 TRIM0) | M1 current | supply power | gain at 2.45 GHz | NF at 2.45 GHz | S11 at 2.45 GHz |
|---|---|---|---|---|---|
| 00 | 6.47 mA | 7.82 mW | 19.21 dB | 3.02 dB | -18.1 dB |
| 01 (nominal) | 6.74 mA | 8.14 mW | 19.34 dB | 3.00 dB | -17.6 dB |
| 10 | 7.11 mA | 8.58 mW | 19.50 dB | 2.99 dB | -17.0 dB |
| 11 | 7.45 mA | 8.99 mW | 19.63 dB | 2.97 dB | -16.6 dB |

These come from `signoff sim signoff/lerret.toml trim --corner tt` on commit f8db144, extracted, and CI on commit 81d3c33 printed the same powers. TRIM0 switches half a replica unit and TRIM1 one unit, so the codes are monotonic with steps of 4.2, 5.4 and 4.8 %. The supply power is summed as in the power bench, and own rows hold every code to the 10 mW limit at tt. At 1.32 V, where the limit does not apply, code 11 reads 10.21 mW at ff_cold and 10.27 mW at ff_hot. Over 16 mismatch samples at tt, code 11 reads 8.47 to 9.80 mW on the tank top (a scratch copy of the power bench at code 11 on commit f8db144, extracted). The wide top has the same bias, so its currents and powers are the same, and at each code its gain is 0.16 dB higher and its NF 0.16 dB lower.

Codes 00 and 11, the ends of the range, hold every row of the rf, stability and function benches at every corner on both tops. The least gain is 18.37 dB and the largest noise figure 3.62 dB (code 00, ff_hot, tank top), the largest S11 is -15.4 dB (code 11, ff_cold, tank top), the least mu 1.58 (code 00, ss_cold, tank top) and the longest settling after EN 911 ns (code 11, ss_cold, wide top). These come from scratch copies of the three benches with the trim pins tied to each code, run with `signoff sim` at each corner on commit f8db144, extracted, and not kept in the project.

Every other figure in this datasheet is at code 01.

## Linearity and the behavioural model

The Verilog-A model (model/lerret_tank.va, built by `make model`) has the IP's eight pins. Its input is a shunt capacitance at RFIN followed by a series R, L and C to VSS, its drain current is `enable (idd + isat tanh(gm vc / isat))` with `vc` the voltage on that capacitor, and its output is a parallel R, L and C from OUT to VDD. The model bench fits every parameter at each corner from transistor runs of the extracted IP (AC at 2.40, 2.45 and 2.48 GHz and a tone sweep at 2.45 GHz), then runs the compiled model through AC, compression and two tones. The method and the fit's failures are in doc/notes/behavioural-model.rst.

| figure, tt | model | transistors, extracted |
|---|---|---|
| gain at 2.45 GHz | 19.49 dB | 19.47 dB |
| S11 at 2.45 GHz | -16.2 dB | -16.2 dB |
| input 1 dB compression | -12.3 dBm | -11.1 dBm |
| IIP3 (2.44 and 2.45 GHz) | -3.4 dBm | +2.4 dBm at -35 dBm tones, +2.1 at -30, +1.0 at -25 |

The model figures come from the model bench in the main run. The transistor intercepts come from `make two-tone` on commit 6a78c21 (doc/two-tone.rst), and the transistor compression point from the model bench's own transistor sweep. Over the corners the model's IIP3 lies between -5.1 dBm (ss_cold) and -2.0 dBm (ff_hot), and its gain stays within 0.14 dB of the transistors' across the band. The wide top's model, fitted to its own transistor runs, reads an IIP3 of -3.46 dBm at tt and -5.1 to -2.1 dBm over the corners, with its gain within 0.033 dB of the transistors' at 2.45 GHz.

The transistors hold their gain longer than a tanh and then compress faster, so the fitted law puts its knee about 1 dB early and its intercept about 6 dB under the transistors' two-tone. The model is therefore pessimistic for linearity and accurate for small-signal gain and match.

To use the model, load build/model/lerret_tank.osdi with `osdi` in .spiceinit, place `N1 RFIN OUT VDD VSS EN TRIM1 TRIM0 IREF lerret` and take the `.model lerret lerret_tank ...` card that the model bench writes into its run folder (model_card.spice) for the corner wanted. At tt the tank top's card reads `cpad=468f rin=51.4 lin=4.04n cin=1.09p gm=82.5m isat=10.2m rout=104.1 lout=12.3n cout=211f idd=6.74m riref=7.49k` and the wide top's `cpad=1.13p rin=32.3 lin=4.47n cin=1.40p gm=83.8m isat=10.3m rout=103.2 lout=11.9n cout=218f idd=6.74m riref=7.49k` (main run). The shunt capacitance is needed by the wide top, whose line leaves the pad with a flat reactance that no series network fits (doc/notes/model-input-fit.rst). The model holds trim code 01 and ignores the trim pins.

![Compression of the transistors and the model](plots/model_compression.png)

![Two-tone output of the model](plots/model_two_tone.png)

## ESD protection

Under a positive zap to VSS the current flows from the pad to VDD through the CDM pair's diode to VDD and, beside it, through LT1 (CT1 carries the edge) and DP1 forward, then through the rail clamp to VSS. A negative zap to VDD flows through the clamp, then through the pair's diode from VSS and, beside it, DN1 and LT2. The 8 V pulse of 2 ns rise and 100 ns width from 50 ohm, with VDD floating and discharged, holds the pad at 2.07 V at tt and 2.18 V at ss_cold. The figures of this section come from the zap bench in `.ci/run` on a clean clone of commit bb59506, extracted, at the five corners.

| figure under the zap | tt | worst, at corner |
|---|---|---|
| pad peak | 2.07 V | 2.18 V, ss_cold |
| M1 gate peak | 1.65 V | 1.77 V, ss_cold |
| clamp gate at 100 ns | 0.72 V | 0.64 V, ff_hot |
| largest peak across a MIM capacitor (CEX) | 1.65 V | 1.78 V, ss_cold |

M1's gate follows the pad through CB during the edge until DG2, the secondary diode to VDD, holds it a diode drop above VDD. Its peak is 1.65 V at tt and 1.77 V at ss_cold. Before the secondary diodes were added, and before the CDM pair and the clamp's C3, it was 2.89 V and 2.97 V (CI on commit 0798598, extracted). No row of the specification covers this gate stress, and the 2 kV rows below hold it to 4.5 V. The plot below is from commit 58871c1, before the CDM pair and the clamp's C3, and does not show the present figures (see Open items).

![Pad and gate voltage under the zap](plots/zap.png)

### 2 kV human-body model

The specification's only ESD row is the 8 V pulse from 50 ohm. We also discharge a 2 kV human-body-model source into the unpowered part in five modes: 100 pF through 1.5 kohm and 7.5 uH, with 1 pF at the pin (benches/hbm_source.spice). A tester may deliver anywhere in the standard's 1.20 to 1.48 A window for 2 kV, so every 2 kV deck charges the network to 2425 V, which gives 1.48 A peak into a short with 8.6 ns of rise and 150 ns of decay. tests/test_hbm.py holds that setting and the 2000 V one (1.22 A) to the standard's waveform. Unused pins float through 1 Gohm and every node starts at 0 V.

Two parts carry the discharge. gate_diodes puts a gate-tied NMOS (DG1) and PMOS (DG2) of four 1 um devices each between M1's gate and the rails, behind Lg, so the gate stays within about 1.1 V of the rails. Each diode's drains hold two contact columns for the discharge, and together they add 7.9 fF at the gate at ss_hot (doc/notes/gate-diodes.rst). The rail clamp has a 1500 um BigFET, which carries 1.48 A with VDD at 2.05 V at worst because its gate is driven to VDD, and a hold that keeps it on for over a microsecond after the 100 ns detector has recovered, released by its own 3.4 Mohm timer (doc/notes/rail-clamp-hbm.rst, doc/notes/clamp-hold-crossing.rst).

Since the CDM pair (below) sits on the pad with no inductor before it, it carries most of a 2 kV discharge beside the tanks. Its 4 kV cells' series resistance (2.9 ohm for DN, 4.1 ohm for DP) is lower than LT's 9.7 ohm with a tank diode, so the pad falls from 17.5 to 20.2 V before the pair to at most 7.53 V, and the tank diodes carry at most 0.43 A.

The project's own rows hold M1's gate to source and VDD to VSS to 4.5 V in every mode, every gate-tied ESD and secondary diode to 23 mA per um of drain perimeter, which the kit's 2 kV pad diode (diodevdd_2kv, 1.33 A on 58 um) carries, and the largest peak across any MIM capacitor to 15 V. PS and ND run at every corner in CI and NS, PD and the rail mode at tt. `make hbm` runs every mode at every corner. The figures below are from doc/hbm.rst (`make hbm` on commit b3d60de, extracted), worst of the five corners:

| mode | M1 gate to source | VDD to VSS | pad | largest MIM | idle diode's oxide | largest current per um |
|---|---|---|---|---|---|---|
| PS, pad positive to VSS | 2.81 V, ss_hot | 2.04 V, ss_hot | 7.53 V, ss_hot | 2.81 V, ss_hot | 7.53 V, ss_hot | 1.85 mA/um, DG1 or DG2, ss_cold |
| NS, pad negative to VSS | 1.16 V, ss_cold | 0.64 V, ss_cold | 4.46 V, ss_cold | 2.05 V, ff_cold | 4.30 V, ff_hot | 2.20 mA/um, DN1, ss_cold |
| PD, pad positive to VDD | 0.67 V, ff_cold | 0.62 V, ss_cold | 5.50 V, tt | 2.47 V, ff_hot | 5.23 V, ff_hot | 1.78 mA/um, DP1, ss_cold |
| ND, pad negative to VDD | 1.23 V, ss_cold | 2.05 V, ss_hot | 6.47 V, ss_hot | 2.06 V, ff_cold | 6.47 V, ss_hot | 2.20 mA/um, DN1, ss_cold |
| rail, VDD positive to VSS | 0.38 V, ss_cold | 2.05 V, ss_hot | 0.44 V, ss_hot | 2.05 V, ss_hot | 1.87 V, ss_hot | 0.27 mA/um, DG1 or DG2, ss_cold |
| row | at most 4.5 V | at most 4.5 V | printed only | at most 15 V | printed only | at most 23 mA/um |

doc/hbm.rst tables every mode, every corner and every MIM. The CDM pair's current is not read apart from the tank diodes', so its current per um is printed against the whole discharge, 12.7 mA per um of the 4 kV cell's 116 um at 1.48 A. The kit rates that cell for 4 kV, about 2.7 A.

The kit's MIM capacitor breaks down at 15 V minimum and 23 V typical (SG13G2 Process Specification, MIM Capacitor). CB and each tank capacitor are two cap_cmim halves in series (doc/notes/mim-stress.rst). Under 2 kV the largest MIM stress is now at most 2.81 V, in CEX, which follows M1's gate.

The pad and the ESD diodes' drains are printed, not bound, because of two limits of the kit's models:
- The MOS junction current is linearised above IMAX (1.54 mA for sg13_lv_nmos, 1.66 mA for sg13_lv_pmos), so each device instance adds about 16 ohm at ESD currents whatever its size. The tank diodes' drop follows their instance count and not the silicon. The kit's ESD diodes of the CDM pair are level-1 diodes whose series resistance scales with their junction, and their model breaks down near 11 V.
- No MOS model here has junction breakdown or snapback. A gate-tied diode's gate overlaps its drain, so the idle diode's 2.45 nm oxide sees its drain's whole voltage: DN1 reaches 7.53 V drain to gate under 2 kV (PS at ss_hot) and DP1 17.62 V under CDM (die positive at ff_hot).

Against the kit's ratings these are out of range. The thin-oxide sg13_lv MOS is rated for a BVDSS of 2.0 to 2.7 V (NMOS) and -2.2 to -2.9 V (PMOS) at 0.13 um, a junction breakdown of 12 V (N+ to p-well and P+ to n-well) and a 2.45 nm gate oxide (SG13G2 Process Specification, NMOS and PMOS). The pad and gate diodes are drawn at 0.36 um, the length that the layout rules recommend for I/O devices (SG13G2 Layout Rules, ESD Protection Devices). On silicon the idle device would snap back near its BVDSS before its oxide saw these voltages, and would then carry part of the discharge. The model shows neither, so no run shows whether that device survives its own snapback current. We hold M1's gate, whose oxide is the same, to 4.5 V, and print the idle diodes' drain-to-gate peaks beside it. signoff/pending keeps the device ratings open with the best figure on each top.

Each tank diode's current is read through its tank inductor, with its CT's share added at CT's typical 0.76 pF, and the secondary diodes' through Lg, which also charges M1's gate and Cex. The 2 kV runs use ngspice's default reltol of 1e-3, because the RF benches' 1e-4 held some corners past 20 minutes (doc/notes/hbm-run-time.rst).

### Charged-device model

In a field-induced charged-device (CDM) discharge the die is charged against the tester's field plate and one pin is touched to ground. The CDM benches (benches/cdm_source.spice, benches/TOP/cdm_pos.sp and cdm_neg.sp) charge the die to 500 V in both polarities and touch RFIN. The die's 6.8 pF to the plate, the capacitance of the small verification module of ANSI/ESDA/JEDEC JS-002 (Charged Device Model, Device Level), is split evenly between VDD and VSS, because the IP's own die is not known. The discharge path lumps the pogo pin, the arc and the 1 ohm target resistor into 2 nH and 77 ohm, so that the small module gives 5.75 A peak with a 42 ps rise (tests/test_cdm.py, which holds both polarities to 4.6 to 6.9 A and at most 250 ps). That window was typed in from JS-002 as known to the team. The standard's text is not on this machine and the figures were not checked against it, which signoff/pending records. Every node of the IP starts at the die's potential, because the deck takes the die as its reference and starts the field plate at the opposite voltage. Each run covers 10 ns, so both polarities run at every corner in CI on both tops.

At contact the tank inductors and Lg carry no current. Without a path of its own the tank capacitors were the only fast path, and the tank top's pad reached 97.6 V, CT2's halves 46 V and M1's gate to source 6.9 V at tt (cdm_pos, extracted, before the pair). The tank top therefore has cdm_diodes directly on RFIN: the kit's diodevss_4kv from VSS to the pad and diodevdd_4kv from the pad to VDD. We chose them over gate-tied MOS diodes, whose model adds about 15 ohm an instance above IMAX whatever its size, and over the antenna diodes, whose series resistance is kilohms (doc/notes/cdm-diodes.rst). No model of the kit shows the silicon's drop in a 1 ns pulse. The pair puts 102 fF of junction and 43 fF of its cells' wiring on the pad (ff_cold), and Lg went from 7.0 to 8.0 nH to take it up.

The rail clamp must move one rail's share of the charge within about 100 ps. C3, 1 pF from VDD to the BigFET's gate, lifts the gate with the edge, and its inverter PMOS M3 is 192 um (doc/notes/clamp-cdm-coupling.rst).

| figure, 500 V CDM | tank, worst | wide, worst | limit |
|---|---|---|---|
| M1 gate to source | 4.06 V, die negative, ss_hot | 4.40 V, die negative, ss_hot | at most 4.5 V |
| VDD to VSS | 2.93 V, die positive, ss_hot | 3.21 V, die positive, ss_hot | at most 4.5 V |
| largest MIM | 8.78 V, die negative, ff_cold | 4.40 V (CEX), die negative, ss_hot | at most 15 V |
| pad | 17.3 V, die negative, ss_hot | 34.3 V, die negative, ss_hot | printed only |
| discharge peak | 5.62 A | 5.60 A | printed only |
| idle diode's oxide | 17.62 V (DP1), ff_hot | 35.42 V (the pad's DS2), ss_hot | printed only |
| current per um | 48.3 mA/um, CDM pair, bound | 175 mA/um, the pad's DS1 | printed only |

These come from doc/cdm.rst (`make cdm` on commit dcd81ff, extracted), which tables both polarities at every corner. On the wide top the half section on the pad takes the discharge, 3.5 A, and its IMAX-limited model puts the pad at 34 V. The rows hold there, with 0.10 V to spare at ss_hot in M1's gate to source, but its drain current is far beyond any rating of the kit, and the wide top has no CDM pair. The kit's 4 kV cells also carry about 12 mA per anode contact at the CDM peak, twice the 2 kV diode's HBM figure that the layout is held to, and the kit gives no rating for a 1 ns pulse. Both stay open in signoff/pending.

### Three ESD networks

The conventional reference (design/esd_conv.spice) puts the same diodes as the LCD network straight on the pad, with no tanks. The esd bench runs all three networks alone between 50 ohm ports. The LCD and conventional networks are shunts on the line, and the distributed line runs from the pad (port 1) to the LNA side (port 2). Band figures are the worst of 2.40 to 2.48 GHz, wideband ones the worst of 0.1 to 10 GHz (main run, extracted). The tank top's CDM pair is not part of any network here. It adds 109 fF of junction at tt and 102 fF at ff_cold to the tank top's total. The junctions are read with the extracted wiring from each drain to the rails taken out (27 fF on esd_diodes, 40 fF over the line's sections, 43 fF on the pair).

| figure | LCD, tt | distributed, tt | conventional, tt | LCD, worst | distributed, worst | conventional, worst |
|---|---|---|---|---|---|---|
| insertion loss in band | 0.35 dB | 0.33 dB | 0.42 dB | 0.46 dB, ff_hot | 0.34 dB, ss_hot | 0.52 dB, ss_hot |
| noise figure in band | 0.34 dB | 0.34 dB | 0.005 dB | 0.55 dB, ff_hot | 0.41 dB, ss_hot | 0.007 dB, ss_hot |
| pad susceptance in band | 3.4 mS | 0.57 mS | 12.7 mS | 4.8 mS, ss_hot | 1.7 mS, ss_hot | 14.3 mS, ss_hot |
| insertion loss, 0.1 to 10 GHz | 4.06 dB | 0.40 dB | 4.25 dB | 4.56 dB, ff_hot | 0.42 dB, ss_hot | 4.89 dB, ss_hot |
| S11, 0.1 to 10 GHz | -3.5 dB | -27.8 dB | -2.1 dB | -3.1 dB, ss_hot | -21.1 dB, ff_cold | -1.7 dB, ss_hot |
| noise figure, 0.1 to 10 GHz | 3.49 dB | 0.41 dB | 0.08 dB | 4.17 dB, ff_hot | 0.51 dB, ss_hot | 0.11 dB, ss_hot |
| pad susceptance, 0.1 to 10 GHz | 35.9 mS | 1.2 mS | 51.3 mS | 39.6 mS, ss_hot | 2.1 mS, ff_cold | 57.5 mS, ss_hot |
| drain junctions at the pad's DC bias, wiring excluded | 743 fF | 851 fF | 743 fF | 654 fF, ff_cold | 749 fF, ff_cold | 654 fF, ff_cold |

The LCD tanks resonate near 2.3 GHz, so away from the band the LCD network is no better than the bare diodes. Its worst loss and noise figure lie near 1.9 GHz, where the tanks and diodes resonate in series, and its worst match at 10 GHz. The distributed line stays matched over the whole span.

![The three ESD networks alone from 0.1 to 10 GHz](plots/esd_networks.png)

In the whole IP (`make conv-reference` on commit 6a78c21, doc/conv-reference.rst, extracted, before the CDM pair and Lg of 8.0 nH, not rerun since), the LCD and distributed rows are each top's rf bench, and the conventional row is the tank top with esd_conv in place of esd_lcd:

| corner | network | NF | gain | S11 |
|---|---|---|---|---|
| tt | LCD | 2.95 dB | 19.41 dB | -15.2 dB |
| tt | distributed | 2.82 dB | 19.43 dB | -20.5 dB |
| tt | conventional | 3.20 dB | 19.14 dB | -7.9 dB |
| ff_hot | LCD | 3.54 dB | 18.63 dB | -15.1 dB |
| ff_hot | distributed | 3.27 dB | 18.73 dB | -17.6 dB |
| ff_hot | conventional | 3.78 dB | 18.33 dB | -7.1 dB |
| ss_hot | LCD | 3.37 dB | 19.07 dB | -16.9 dB |
| ss_hot | distributed | 3.36 dB | 19.00 dB | -22.6 dB |
| ss_hot | conventional | 3.67 dB | 18.85 dB | -9.0 dB |

The kit's junction model is lossless. It has no series or substrate resistance, so the diodes alone add almost no noise, and the conventional network's loss is mismatch only. On silicon the junctions' resistance would add loss and noise to the conventional network, which the tanks would isolate, so the networks-alone comparison understates the LCD. What the LCD buys in this kit is the isolation of the pad susceptance. With the conventional network in the IP the match moves with the corner, S11 misses the specification's -8 dB at tt and at ff_hot, and the noise figure is 0.2 to 0.3 dB higher. The distributed line costs about as much noise as the LCD network, from its four 0.95 ohm inductors in series with the signal, and keeps the match at every corner.

## Wide top

lerret_wide (design/lerret_wide.spice) has the same pins, LNA, bias, enable, rail clamp and secondary diodes as lerret_tank. Its ESD network, esd_dist, is an artificial 50 ohm line from the pad to CB, after the distributed ESD protection diodes of the review of low-capacitance RF ESD protection (Section II):

    pad, C/2, L, C, L, C, L, C, L, C/2, LNA

Each C/2 is one esd_section, a gate-tied sg13_lv NMOS to VSS (DS1) and PMOS to VDD (DS2), and each inner node holds two of them as separate instances, eight in all. L is the lumped inductor with a Q of 10 (0.62 nH, 0.95 ohm). With the sections' overlap and wiring, C is about 250 fF, so the line's impedance is 50 ohm and its Bragg cutoff near 25 GHz. Lg, Ls and Ld are those of the tank top, because the matched line hands the LNA the same 50 ohm source.

| device | size | junction at the pad's DC bias |
|---|---|---|
| DS1, sg13_lv_nmos | 10 um, 2 fingers, l 0.36 um, drain 5 x 11 um | 58 fF at tt |
| DS2, sg13_lv_pmos | 10 um, 2 fingers, l 0.36 um, drain 5 x 16 um | 53 fF at tt |

The junction figures come from signoff/esd_section.toml (extracted, main run). The cell's own row holds both junctions together to 75 fF, an eighth of 600 fF, and reads 98.7 fF at ff_cold. The gates are 0.36 um long, the layout rules' recommended length for I/O and ESD devices (SG13G2 Layout Rules, ESD Protection Devices).

### Performance

| row of the specification | limit | typical (tt) | worst, at corner | margin |
|---|---|---|---|---|
| voltage gain | at least 14 dB | 19.41 dB | 18.70 dB, ff_hot | 4.70 dB |
| noise figure at the pad, ESD included | at most 4.0 dB | 2.85 dB | 3.38 dB, ss_hot | 0.62 dB |
| noise figure, stretch | at most 3.0 dB at tt | 2.85 dB | | 0.15 dB |
| S11 | at most -8 dB | -19.7 dB | -16.5 dB, ff_cold | 8.5 dB |
| insertion loss of the distributed line in band | at most 1.0 dB | 0.33 dB | 0.34 dB, ss_hot | 0.66 dB |
| drain junctions of the eight sections, wiring excluded | at least 600 fF | 851 fF | 749 fF, ff_cold | 149 fF |
| peak pad voltage under the 8 V zap | at most 4.5 V | 1.87 V | 1.93 V, ss_cold | 2.57 V |
| supply power, enabled | at most 10 mW at tt | 8.14 mW | 8.28 mW, mismatch sample 8 | 1.72 mW |
| IIP3 | at least -12 dBm at tt | -3.43 dBm | | 8.57 dB |
| model gain against the transistors' at 2.45 GHz | at most 0.5 dB | 0.028 dB | 0.033 dB, ff_hot | 0.47 dB |
| gain over 16 mismatch samples | at least 14 dB | 19.26 to 19.65 dB | 19.26 dB, sample 6 | 5.26 dB |
| least stability factor mu, 0.1 to 10 GHz | at least 1.0 | 1.63 | 1.59, ss_cold | 0.59 |
| tone gain from power-up and enable, -40 dBm | at least 14 dB | 19.43 dB | 18.72 dB, ff_hot | 4.72 dB |
| disabled VDD current (own row) | at most 10 uA | 0.11 uA | 7.30 uA, ff_hot | 2.70 uA |
| EN to M1's gate within 1 % of its operating point (own row) | at most 1 us | 585 ns | 909 ns, ss_cold | 91 ns |
| line loss alone, 0.1 to 10 GHz (own row) | at most 1.0 dB | 0.40 dB | 0.42 dB, ss_hot | 0.58 dB |
| line S11 alone, 0.1 to 10 GHz (own row) | at most -10 dB | -27.8 dB | -21.1 dB, ff_cold | 11.1 dB |

Every figure is from the main run, extracted, except IIP3 and the model's agreement, which come from the model fitted to the wide top's own transistor runs. The wide top has no CDM pair, and its CDM rows hold with the half section on the pad (see Charged-device model). The zap's pad peak is lower than the tank top's, because the first section sits on the pad with no inductor before it.

### 2 kV human-body model

The wide top runs PS and ND at tt in CI, and `make hbm` runs both at every corner (doc/hbm.rst, `make hbm` on commit b3d60de, extracted). The source, at 1.48 A into a short, the rows and the limits are the tank top's.

| mode | M1 gate to source | VDD to VSS | pad | largest MIM | worst section, per um | pad's half section | DG1 or DG2 |
|---|---|---|---|---|---|---|---|
| PS, pad positive to VSS | 2.69 V, ss_hot | 2.05 V, ss_hot | 5.98 V, ss_hot | 2.69 V, ss_hot | 16.8 mA/um in DS2, ff_cold | 0.54 A, ss_cold | 1.88 mA/um, ss_cold |
| ND, pad negative to VDD | 1.10 V, ss_cold | 2.05 V, ss_hot | 5.92 V, ss_hot | 2.05 V, ss_hot | 18.3 mA/um in DS1, ff_cold | 0.40 A, ss_cold | 0.93 mA/um, ss_cold |
| row | at most 4.5 V | at most 4.5 V | printed only | at most 15 V | at most 23 mA/um | printed only | at most 23 mA/um |

Each node's section current is what its line inductors do not pass on, read per um of the schematic's drain perimeter (DS1 22 um, DS2 32 um). The pad stays near 6 V because the line's inductors drop under 1 ohm each. For the same reason CB's halves carry at most 1.22 V, and the largest MIM stress is CEX, which follows M1's gate, or the clamp's C2. The same model limits apply as on the tank top:
- Above IMAX each section instance adds about 16 ohm, so the eight sections share the discharge almost by count, and the pad's half section carries 0.35 to 0.54 A. On silicon, with no such resistance, the half section on the pad would carry a larger share, and its junction edge would be the first to fail.
- The reverse-biased device of each section (DS1 in PS, DS2 in ND) sees up to 5.98 V between drain and gate under 2 kV and 35.4 V under CDM, over the thin-oxide BVDSS of 2.0 to 2.7 V, so on silicon it would snap back. The model shows neither, and signoff/pending keeps the device ratings open.

## Touchstone views

`make touchstone` writes two-port S-parameter files into build/touchstone/ with scikit-rf, from the extracted runs of the esd and stability benches at each of the five corners. They are not committed. Each file is Touchstone 1.0 in Hz, S and real-imaginary form, from 0.1 to 10 GHz in 81 points, and its comments name the network or top, the corner, the reference, the netlists and the commit.

| file | network | port 1 | port 2 | reference |
|---|---|---|---|---|
| esd_lcd_CORNER.s2p | esd_lcd alone | pad | pad (a shunt, both ports on one node) | 50 ohm at both ports |
| esd_conv_CORNER.s2p | esd_conv alone | pad | pad (a shunt, both ports on one node) | 50 ohm at both ports |
| esd_dist_CORNER.s2p | esd_dist alone | pad | LNA side | 50 ohm at both ports |
| lerret_tank_CORNER.s2p | the whole tank top | RFIN | OUT | 50 ohm at both ports, without the next stage's 200 fF and 2 kohm |
| lerret_wide_CORNER.s2p | the whole wide top | RFIN | OUT | 50 ohm at both ports, without the next stage's 200 fF and 2 kohm |

The whole IP's files come from the stability bench, whose port 2 holds the next stage's load. Its admittance is taken out of Y22, so the files describe the IP alone, and the 1 uF coupling capacitor to port 2 is left in as a short (under 2 mohm at 0.1 GHz). The IP is biased at trim code 01 with EN high and the corner's supply.

## Changes from the 0.25 um CMOS original

The technique comes from a 0.25 um CMOS process with a 2.5 V supply, where Ker and Hsiao measured LCD and DLC structures at 2.7 GHz (Sections 3 and 4). Their preferred LCD design, with 600 fF diodes and a 5.88 nH tank, measured 0.69 dB of loss and 0.63 dB of noise figure.

| item | original | this port | reason |
|---|---|---|---|
| structure | LCD and DLC | LCD | In the DLC structure the diodes sit on the pad with the extra capacitance of their deep N-well and N-well junctions, so its noise is higher (Section 4.2). Its DN1 also needs a deep N-well, which forms a parasitic NPN (N+, P-well, deep N-well) that turns on under negative zaps and lowers the ESD level (Section 4.4). |
| supply | 2.5 V | 1.2 V, 1.08 to 1.32 V | The LNA and the clamp use the kit's thin-oxide sg13_lv devices. The clamp's trigger and driver are sized for the lower rail, and the pad must stay under 4.5 V. |
| ESD diodes | P+/N-well and N+/P-well STI diodes | drain junctions of gate-tied sg13_lv PMOS and NMOS with long drain diffusions | The kit's MOS junctions carry the current. Only the drain junction conducts, so the gate overlap is kept out of the 600 fF count, and the gates are pins so the esd bench can read the junction alone. |
| tank | spiral inductor and capacitor, tuned at the operating frequency | lumped inductor with a Q of 10 (6.3 nH) and cap_cmim, tuned near 2.30 GHz | cap_cmim reads 0.9 times its typical value at the bcs corner, so a tank tuned at 2.45 GHz moves above the band and turns inductive in it. Tuned under the band it stays capacitive at every corner. With 6.3 nH the loss of a 2.45 GHz tank stays under the limit (0.75 dB at ff_cold, doc/notes/planted-tank-fault.rst), so the lower tuning is margin, not a fix. |
| transistors | plain MOS | M1 and M2 on the kit's RF MOSFET model (sg13_lv_rf_nmos, rfmode=1) with 16 um fingers | The RF model adds gate resistance, the substrate and well network and charge per finger. On it, the first cut's 0.5 um fingers lost about 3 dB of noise figure (doc/notes/rf-transistor-model.rst). |

## Power-up and enable

With EN low while VDD ramps from 0 V in 1 us, M2's gate is held low through ENI and its own 2.4 pF to VSS, so no current flows before the inverters can act. The function bench prints the supply current's peak in that window and the time from EN's rise until M1's gate stays within 1 % of its operating point with EN high, which an operating point in the same deck gives. An own row holds that time to 1 us. CB's middle node is bled through 1.5 Mohm, so that its slow decay pulls the gate by under 0.3 % (doc/notes/cb-bleed-settle.rst).

| figure | tt | worst, at corner |
|---|---|---|
| supply current peak with EN low during the ramp | 0.006 mA | 0.018 mA, ff_hot |
| EN rise to gate bias within 1 % of its operating point (own row, at most 1 us) | 585 ns | 909 ns, ss_cold |
| clamp gate during the ramp | 0.06 V | 0.08 V, ss_cold |

These come from the function bench in `.ci/run` on a clean clone of commit bb59506, at the five corners, extracted, and the wide top reads the same to within 0.001 mA and 0.1 ns. At the crossing of fast devices, 85 C and 1.32 V with wcs passives the supply current's peak is 0.028 mA on both tops (see Crossings). With EN low the IREF pin stays under 0.13 V at every corner (enable_off bench of signoff/enable_ctl.toml), and the IP sinks the reference's whole 100 uA (see Performance).

A fast supply edge fires the rail clamp, and its hold then keeps it on for up to 2.4 us. The edge bench of signoff/rail_clamp.toml powers the clamp with a 10 ns edge through 0.5, 10 and 20 ohm and from a 20 mA current-limited supply. At every corner, the three crossings of that configuration included, the supply current last exceeds 1 mA by 2.43 us (ff_cold_wcs) and reads at most 0.007 mA at 8 us (ff_hot_wcs), the clamp's leakage (`signoff sim signoff/rail_clamp.toml edge` on commit b3d60de, extracted). Through 0.5 ohm the clamp draws up to 0.59 A (ff_cold) in that time, so a stiff supply that powers the IP with a fast edge must allow for it.

## Crossings

Before the CDM pair, the clamp's C3 and the 1.5 Mohm bleed, we ran the whole circuit's benches on both tops, and each cell's own benches, once outside CI at three crossings of the ranges that the corners do not cover: slow and cold with bcs passives, fast and hot at 1.08 V, and fast and cold at 1.32 V with wcs passives (`make crossings` on commit 58871c1, extracted, doc/crossings.rst). Every row holds there on both tops, the 2 kV rows, the line's own rows and the cells' own rows included. The noise figure reaches 3.58 dB on the tank top and 3.33 dB on the wide top at fast, hot and 1.08 V, the supply power 9.24 mW at fast, cold, 1.32 V and wcs, and the model stays within 0.033 dB of the transistors' gain, with an IIP3 of -4.6 dBm at worst. Under 2 kV, M1's gate to source reaches 2.72 V (tank, PS, slow, cold, bcs), VDD to VSS 1.81 V and the largest MIM stress 8.86 V (tank, NS, fast, hot, 1.08 V). The line's S11 alone is -21.1 dB at worst, each esd_section keeps 98.7 fF of junction and each tank capacitor 682 fF, and the gate diodes put at most 7.77 fF at G. The last crossing first turned the rail clamp on during power-up, drawing 151 mA. The trigger was shortened, and signoff/rail_clamp.toml now holds the crossing as a sixth corner with a row on the clamp's ramp current (doc/notes/clamp-trigger-crossing.rst).

After the CDM repair made the clamp's inverter PMOS 192 um, a fourth crossing, fast devices at 85 C and 1.32 V with wcs passives, turned the clamp on during the 1 us ramp: the clamp alone drew 6.98 mA against its 0.05 mA row (`signoff sim signoff/rail_clamp.toml ramp --corner ff_hot_wcs` on commit 96a9f4c, extracted). Its trigger was shortened to about 41 kohm and its M4 widened to 18 um, and signoff/rail_clamp.toml holds the crossing as a seventh corner, where the ramp row reads 0.027 mA (`signoff sim signoff/rail_clamp.toml ramp --corner ff_hot_wcs` on commit 920f8ab, extracted; doc/notes/clamp-ramp-hot-crossing.rst). At that crossing the function bench on both tops (a scratch copy of signoff/lerret.toml with the corner added, same commit, extracted) reads a supply current peak of 0.028 mA with EN low during the ramp, a tone gain of 19.25 dB (tank) and 19.39 dB (wide) and EN to M1's gate within 1 % in 692 ns. The other benches were not run at this crossing.

The first crossing, slow devices at -40 C with bcs passives, later cut the clamp's hold short. Under the hold bench's 100 mA step VDD rose past 2.6 V after 496.8 ns, against the clamp_on row's 500 ns, and with a 3 ns edge after 152 ns (`signoff sim signoff/rail_clamp.toml hold --corner ss_cold_bcs` on commit f25f101 with the crossing added, extracted). The bcs trigger gives the detector its shortest pulse there, and slow, cold devices give M4 the least current. M4 is now 30 um and C2 0.5 pF, with R2 about 3.4 Mohm, and signoff/rail_clamp.toml holds the crossing as an eighth corner, where clamp_on reads 1241 ns and every other row of the cell holds (`signoff sim signoff/rail_clamp.toml BENCH` on commit b3d60de, extracted; doc/notes/clamp-hold-crossing.rst). A weak discharge through the 2 kV network into the unpowered tank top, pad positive to VSS, sets the hold at that crossing from about 65 V up, and VDD then stays under 0.97 V. Under that the detector alone paces VDD, to at most 3.90 V at 55 V on both tops, under the 4.5 V of the 2 kV rows. At the five corners VDD stays under 0.85 V from 50 to 250 V, and at ss_cold the hold does not set from 20 to 40 V, where VDD reaches at most 2.56 V (scratch copies of the hbm_ps decks on the same commit, extracted). The other benches were not run at this crossing after the change.

## Layout

![Drawn core](layout.png)

The eight leaf cells are drawn by layout/draw.tcl with the kit's Magic generators. Each has its own configuration (signoff/CELL.toml) with zero DRC errors, an LVS match and one row on the block alone, all met in the main run. The inductors are lumped models and are not drawn.

| cell | row on the block alone | worst, at corner | limit | area |
|---|---|---|---|---|
| esd_diodes | drain junctions of DN1 and DP1 | 682 fF, ff_cold | at least 600 fF | 3291 um2 |
| esd_section | drain junctions of DS1 and DS2 | 98.7 fF, ff_cold | at least 75 fF | 382 um2 |
| esd_tanks | CT1 and CT2 at 2.44 GHz, each two halves in series | 682 fF, ff_cold | 675 to 869 fF | 8351 um2 |
| rail_clamp | VDD with 100 mA stepped in | 0.85 V, ss_cold_bcs | at most 2.6 V | 8708 um2 |
| rail_clamp | clamp current in a 1 us ramp | 0.027 mA, ff_hot_wcs | at most 0.05 mA | |
| rail_clamp | VDD under a 2 kV discharge (1.48 A) into the clamp alone | 2.05 V, ss_hot | at most 3.5 V | |
| rail_clamp | time on under a 100 mA step | 1178 ns, ff_hot | at least 500 ns | |
| rail_clamp | last time over 1 mA after a 10 ns power-up edge, four supplies | 2.43 us, ff_cold_wcs | at most 5 us | |
| rail_clamp | supply current 8 us after that edge | 0.007 mA, ff_hot_wcs | at most 0.05 mA | |
| lna_core | core gain at 2.45 GHz | 19.43 dB, ff_hot | at least 15 dB | 24750 um2 |
| bias_mirror | M1 copy current at code 01 | 6.37 to 7.05 mA | 5 to 8.2 mA | 3004 um2 |
| enable_ctl | supply current with EN low | 0.006 uA, ff_hot | at most 50 uA | 162 um2 |
| gate_diodes | forward drop of DG1 and DG2 at 30 mA | 1.10 V, ss_cold | at most 1.2 V | 80 um2 |
| gate_diodes | capacitance at G | 7.9 fF, ss_hot | at most 8 fF | |

These limits are the project's own, set from the whole circuit's budgets. The rail_clamp rows also run at three crossings, fast devices at 1.32 V with wcs passives at -40 C (ff_cold_wcs) and at 85 C (ff_hot_wcs), and slow devices at 1.08 V and -40 C with bcs passives (ss_cold_bcs), and come from `signoff sim signoff/rail_clamp.toml BENCH` on commit b3d60de at all eight corners, extracted. The edge rows power four clamps through 0.5, 10 and 20 ohm and from a 20 mA current-limited supply for 8 us, so a clamp that latches or fires again fails them (doc/notes/rail-clamp-hbm.rst).

CB in lna_core is four 57 um cap_cmim squares and each tank capacitor in esd_tanks two 31.8 um squares, because one MIM device may not exceed 5625 um2 (SG13G2 Layout Rules, MIM, rule MIM.g). signoff's DRC runs the kit's maximal deck beside the default one, and its MIM.g check reads no error on every cell (main run, build/signoff/CELL/drc/extra.log). The middle nodes CBM, CTM1 and CTM2 are labelled, so the 2 kV decks read each half on the extraction. The halves and their 150 kohm rhigh bleeds made lna_core grow from 9305 to 24750 um2 and esd_tanks from 1474 to 8351 um2.

### ESD current paths

The extraction holds capacitance only, so no sign-off run sees the metal that carries a discharge. We hold every drawn ESD terminal, at its peak current under 2 kV, to the kit's own 2 kV pad diode (diodevdd_2kv in the kit's sg13g2_pr library), which carries 1.33 A on a 7.6 um Metal2 plate of 0.49 um with 231 anode contacts and 72 Via1. That gives at most 0.36 A per um2 of metal cross-section, 5.8 mA per contact and 18.5 mA per cut of Via1 to Via4, for a pulse of about 100 ns. The kit's own current-density table (SG13G2 Process Specification, Maximum Current Densities) is for DC life and is not applied to the pulse.

layout/esd_paths.py reads each cell's GDS with KLayout and follows each terminal's net from its pin box through Metal1 to TopMetal2, the vias and the contacts. It counts the contacts that land on diffusion, and for each via level it finds the least number of cuts that every path from those contacts to the pin crosses. It also finds the least metal cross-section that parts every contact from the pin box, with strapped layers counted together. The thicknesses are the typical ones of the kit's parasitics/itf/sg13g2_typ.itf (Metal1 0.42 um, Metal2 to Metal5 0.49 um, TopMetal1 2.0 um, TopMetal2 3.0 um). The Process Specification's Layer Thickness Values table could not be read on this machine, because its PDF text does not extract here. Each terminal's current is the worst over every mode and corner of `make hbm` on commit 69a9077 (layout/esd_currents.toml, generated by that run). tests/test_esd_paths.py runs the script on the built GDS in CI and fails on any terminal over a limit. It also fails a test-drawn drain with a 1 um bus.

| terminal | peak current, from | contacts | via cuts on every path | least metal cross-section | pin box | parent's wiring at least |
|---|---|---|---|---|---|---|
| esd_diodes AP | 1.453 A, DP1, PD ss_cold | 2672, 0.54 mA each | Via1 1536, 0.9 mA each | 4.41 um2 of Metal2, 0.330 A/um2 | 0.6 x 4.5 um, Metal2 | Metal2 8.24 um or TopMetal1 2.02 um |
| esd_diodes VDD | 1.453 A, DP1, PD ss_cold | 3296, 0.44 mA | Via1 1315, 1.1 mA | 5.33 um2 of Metal1 and Metal2, 0.273 A/um2 | 0.6 x 2.95 um, Metal2 | Metal2 8.24 um or TopMetal1 2.02 um |
| esd_diodes KN | 1.468 A, DN1, NS ss_cold | 1616, 0.91 mA | Via1 936, 1.6 mA | 4.41 um2 of Metal2, 0.333 A/um2 | 0.6 x 4.5 um, Metal2 | Metal2 8.32 um or TopMetal1 2.04 um |
| esd_diodes VSS | 1.468 A, DN1, NS ss_cold | 2074, 0.71 mA | Via1 815, 1.8 mA | 5.33 um2 of Metal1 and Metal2, 0.276 A/um2 | 0.6 x 2.95 um, Metal2 | Metal2 8.32 um or TopMetal1 2.04 um |
| esd_section RF | 0.538 A, DS2, wide PS ff_cold | 286, 1.88 mA | Via1 260, 2.1 mA | 3.53 um2 of Metal2, 0.152 A/um2 | 3.6 x 0.4 um, Metal2 | Metal2 3.05 um or TopMetal1 0.75 um |
| esd_section VDD | 0.538 A, DS2, wide PS ff_cold | 426, 1.26 mA | Via1 120, 4.5 mA | 3.65 um2 of Metal1 and Metal2, 0.147 A/um2 | 0.6 x 1.95 um, Metal2 | Metal2 3.05 um or TopMetal1 0.75 um |
| esd_section VSS | 0.403 A, DS1, wide ND ff_cold | 424, 0.95 mA | Via1 120, 3.4 mA | 3.65 um2 of Metal1 and Metal2, 0.111 A/um2 | 0.6 x 1.95 um, Metal2 | Metal2 2.29 um or TopMetal1 0.56 um |
| gate_diodes G | 58.9 mA, Lg, ND ss_cold | 24, 2.45 mA | Via1 8, 7.4 mA | 0.392 um2 of Metal2, 0.150 A/um2 | 0.4 x 0.4 um, Metal2 | Metal2 0.33 um |
| gate_diodes VDD, VSS | 58.9 mA, Lg, ND ss_cold | 63, 0.93 mA | none | 0.210 um2 of Metal1, 0.280 A/um2 | 0.5 x 0.5 um, Metal1 | Metal1 0.39 um |
| rail_clamp VDD | 1.480 A, the discharge, rail ff_cold | 2381, 0.62 mA | Via1 1872, Via2 683, Via3 and Via4 1232, TopVia1 255 | 7.36 um2 of TopMetal1, 0.201 A/um2 | 1.0 x 3.68 um, TopMetal1 | TopMetal1 2.06 um |
| rail_clamp VSS | 1.480 A, the discharge, rail ff_cold | 2889, 0.51 mA | Via1 1830, Via2 689, Via3 and Via4 1232, TopVia1 255 | 7.36 um2 of TopMetal1, 0.201 A/um2 | 1.0 x 3.68 um, TopMetal1 | TopMetal1 2.06 um |
| limit | | at most 5.8 mA | at most 18.5 mA | at most 0.36 A/um2 | | |

The figures are from `make esd-paths` on commit 49c8050, before the CDM pair. With the pair on the pad, `make hbm` on commit b3d60de puts at most 0.43 A through esd_diodes' AP and VDD, 0.32 A through KN and VSS and 12.9 mA through gate_diodes, and every terminal stays within the limits in CI (tests/test_esd_paths.py). cdm_diodes is held at the whole 2 kV discharge, 1.48 A, which bounds its share: 1.23 mA per contact and 0.113 A/um2 on VDD and VSS. The script shares each terminal's current evenly over its contacts and puts the whole current through the least cross-section. A DC operating point of DN1 and DP1 at tt (scratch deck) passes 5 % of DN1's current and 2 % of DP1's through their sources, so the body taps carry nearly all of it and the share over the taps is fair. Some terminals serve two devices of which one conducts at a time. DG1 or DG2 alone has 12 drain contacts, 4 Via1 and 0.196 um2 of Metal2 on G (4.9 mA, 14.7 mA and 0.30 A/um2 at 58.9 mA). On RF, DS1 alone has 118 contacts and 105 Via1 (3.4 mA and 3.8 mA at 0.403 A), DS2 alone 168 contacts and 155 Via1 (3.2 mA and 3.5 mA at 0.538 A), and each reaches the pin through 1.76 um2 of the strap (0.31 A/um2 at 0.538 A). These one-device figures come from scratch copies of the GDS on commit 49c8050 with the other row's contacts removed, read by the same script.

The parent's wiring must carry the same current to each pin. The last column gives the least width on the pin's layer and on TopMetal1 at 0.36 A/um2, and a via stack down to a pin needs as many cuts per level as the table's least, at 18.5 mA each (80 for 1.48 A). The tank inductors LT1 and LT2 and the wide top's line inductors are lumped models and are not drawn, so their wiring, which carries DP1's and DN1's whole current, belongs to the parent. esd_tanks' own wiring carries only CT's share, at most 5.8 mA for CT1 and 5.3 mA for CT2 (doc/hbm.rst), on 2 um of Metal5. The cells' layout figures are read at the typical thickness, and no electromigration or thermal model of a pulse is applied beyond the kit diode's rating. doc/notes/esd-current-path.rst gives the failing case and the fix.

## Open items and figures out of reach

- signoff's extraction splits M1 and M2 into one-finger devices, and the RF model card counts its gate resistance and charge terms once per device. The split reads NF 2.11 dB at tt against 2.85 dB with the fingers merged. Every configuration therefore simulates lna_core from build/extracted/lna_core_merged.spice (`make extracted`), which signoff checks against the schematic. This stays open in signoff/pending as a tool finding.
- The trim steps are 4.2 to 5.4 %, under the 10 % that the bias design first aimed at, so that code 11 stays within the 10 mW supply power row. No row of the specification binds the step.
- The model's IIP3 is 5.8 dB under the transistors' at tt, as explained above.
- The idle gate-tied diodes' thin oxide sees its drain. The largest drain-to-gate peak is 7.53 V under 2 kV and 17.62 V under CDM on the tank top, and 5.98 V and 35.42 V on the wide top, against the 4.5 V that M1's gate is held to. The kit's MOS models have no breakdown or snapback, so no run shows what the silicon does there. It stands in signoff/pending as device_ratings.
- Magic cannot extract the kit's ESD cells, so draw.tcl writes cdm_diodes' extraction from the placed cells and Magic's wiring (a tool finding in signoff/pending).
- The stretch noise figure is missed by 0.03 dB at tt on the tank top.
- At the CDM peak the kit's 4 kV cells carry twice the 2 kV diode's HBM figure per contact, and the wide top's half section on the pad carries 3.5 A. No path is held at CDM currents, because the kit gives no rating for a 1 ns pulse.
- The CDM source's window was typed in from JS-002 and not checked against the standard's text, which is not on this machine.

All plots in this datasheet except the layout are made by `make plots` (records/plots.py), and each names its run in its footer. The plots, the crossings, the conventional reference, the two-tone and the Touchstone record were not rerun after the CDM pair, the clamp's C3 and the 1.5 Mohm bleed. The layout picture is made by `make picture`.
