Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults they could show. The table keeps each finding, its fix and what covers it now. Figures in the failing cases are the review's hand calculations, made before any circuit existed. Figures of runs name their run and say schematic. R11 to R16 come from a second review at the first landing, which read the first cut's netlists and waveforms and reran its RF path on the kit's RF transistor model. R17 to R24 come from a third review, made when every row of the specification was met on the extracted layouts, which read the plan for the 2 kV human-body model and the distributed-diode variant against a scratch 2 kV run of the extracted IP at tt. R25 to R31 come from reading the 2 kV runs against the kit's own ratings (SG13G2 Process Specification, MIM Capacitor, NMOS and PMOS; SG13G2 Layout Rules, MIM and ESD Protection Devices), with scratch 2 kV runs that printed each MIM's voltage, and from a fourth review of the repairs by hand calculation. R32 comes from reading layout/draw.tcl and measuring the drawn esd_diodes and the kit's 2 kV pad diode with KLayout. R33 and R35 to R39 come from a fifth review, made when both tops met every row, which read the landed netlists, benches and CI logs and the plan for CDM and the tank retune, with short decks and lumped sketches. R42 came from running the README's set-up in a fresh clone as a new user would.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ESD tanks tuned at 2.45 GHz move to 2.58 GHz at the cap_cmim bcs corner (0.9 times), turn inductive at 2.40 GHz and cancel the diode reactance, so the loss reaches 1.02 dB against 1.0 dB.
     - high
     - LT of 6 to 6.5 nH, tank tuned near 2.30 GHz at tt so it stays capacitive in band at every corner.
     - esd_loss row (esd.il_db) at every corner, worst of 2.40, 2.45 and 2.48 GHz, and the tank_cap row of signoff/esd_tanks.toml on the extracted tanks. With LT at 6.3 nH, CT sized for 2.45 GHz reaches only 0.75 dB at ff_cold (scratch esd run on the schematic, not kept), so that planted fault was dropped (doc/notes/planted-tank-fault.rst).
   * - R2
     - Gain counted against the EMF with Ld alone as the load gives near 30 dB against the available voltage, which a tanh output model turns into an IIP3 of -17 to -20 dBm against -12 dBm.
     - high
     - Gain is always against half the EMF. RL (rppd) across Ld near 150 ohm sets about 17 dB.
     - gain row (rf.gain_db) at every corner, gain_mismatch over 16 seeds. The iip3 row and the transistor two-tone come with the model.
   * - R3
     - The NF budget left out RL, the 358/290 rise of every resistor at 85 C and the real loss of the LCD network. At 3 mA ff_hot reaches 3.8 to 4.2 dB.
     - high
     - M1 near 5 mA, Gm_eff near 25 mS, budget of 2.4 dB at tt and 3.3 dB worst.
     - nf row (rf.nf_db) at every corner. The rf bench prints each device group's share of the output noise at every corner.
   * - R4
     - The zap deck has no supply, so a row that does not give its reason stops at every corner because the deck never uses the corner's vdd.
     - high
     - The locked pad_peak row states that VDD floats.
     - pad_peak row runs and prints at every corner in CI.
   * - R5
     - Gate overlap (0.5 fF/um) outweighs the drain junction (0.22 fF/um) of a gate-tied device, and only the junction carries ESD current. Junction margin at ff_cold was near 1 %.
     - medium
     - The row counts drain junctions only. Long drain diffusions, and GN and GP pins so the bench drives each gate with its drain's AC voltage.
     - diode_cap row (esd.diode_cap_ff) at every corner, with pad_cap_ff printed beside it.
   * - R6
     - A tone that starts 200 ns after the ramp arrives before the gate bias settles through RB (CB + Cgs), so the gain reads low.
     - medium
     - EN at 2 us, tone from 3.5 us, measured over 100 cycles.
     - function_tt and function rows, with ton_ns printed at every corner.
   * - R7
     - The clamp's RC trigger spreads 2.7 to 1 over the corners. Near 1 us it turns the clamp on during a 1 us supply ramp at ss_cold. Too short, it releases inside the 100 ns pulse at ff_hot.
     - medium
     - Trigger near 250 ns at tt, inverter switching near 0.65 VDD.
     - zap bench prints clamp_drive_v at the end of the pulse, function bench prints ramp_drive_v and off_peak_ma, both at every corner. The ramp_current row of signoff/rail_clamp.toml holds the clamp current during a 1 us ramp, also at the crossing that first failed (doc/notes/clamp-trigger-crossing.rst).
   * - R8
     - The kit's junction model is lossless, so the conventional double diode costs about 0.3 dB of mismatch and no NF while the LCD costs 0.3 to 0.5 dB of both.
     - medium
     - The LCD loss is carried in the NF budget. The datasheet states that its gain here is the isolation of the pad susceptance.
     - esd bench prints il_db and nf_db beside conv_il_db and conv_nf_db. The recorded rf run with esd_conv comes with the datasheet.
   * - R9
     - The CI time estimate left out the planted faults and the drawn blocks' configurations.
     - low
     - Estimate corrected, faults aimed at short rows.
     - CI prints each bench's time.
   * - R10
     - M1's gate follows about 80 % of the pad through CB during the zap, near 3 V on a thin oxide, and no row covers it.
     - low
     - Printed by the zap bench and stated in the datasheet.
     - zap bench prints gate_stress_v.

   * - R11
     - M1 and M2 used the plain sg13_lv_nmos model with 464 fingers of 0.5 um. On the kit's RF model (gate resistance, substrate and well network, 0.48 um more charge width per finger) the same devices give NF 5.24 dB and gain 13.75 dB at tt, and 4 to 8 um fingers still give 4.0 to 4.4 dB at ss_hot.
     - high
     - M1 and M2 on sg13_lv_rf_nmos with 15 and 16 fingers of 16 um, Cex 0.44 pF, Lg 7 nH, Ls 0.6 nH, RL near 100 ohm, RB 20 kohm (doc/notes/rf-transistor-model.rst).
     - nf, gain, s11, stability and function rows at every corner on the RF model. The noise bench prints each device group's share at every corner.
   * - R12
     - With EN low during the 1 us ramp at ss_cold the gate rises to 0.65 V and M1 draws 1.5 mA, because nothing driven from EN can pull NB down below one threshold of VDD.
     - medium
     - M2's gate is taken from ENI with its own 2.4 pF cap_cmim RF ground, so the cascode blocks the current whatever the gate does.
     - function bench prints off_peak_ma at every corner and at the crossings.
   * - R13
     - A circuit fault patched into a schematic never reaches the rows once the cell is drawn, because they simulate the extraction of the layout script's GDS.
     - high
     - Each circuit fault patches the schematic and layout/draw.tcl together, and its [[fault]] rebuilds both.
     - faults check of signoff/rail_clamp.toml in CI.
   * - R14
     - With the clamp's trigger R and C exchanged, M2 and M1 carry about 82 mA from VDD during the zap and hold the pad near 3.9 V, so pad_peak does not catch the fault. The tank fault of the first plan reaches only 0.75 dB at ff_cold.
     - high
     - The clamp fault is caught by rail_clamp's own row, the clamp voltage with 100 mA stepped into VDD.
     - faults check of signoff/rail_clamp.toml in CI.
   * - R15
     - A trigger near 250 ns with the trip at 0.65 VDD was expected to turn the clamp on during the 1 us ramp at ss_cold. The first cut's PMOS only turns on when VDD leads the trigger by a threshold, so the finding does not hold for it.
     - low
     - None needed at the locked corners. After the crossing run R1 was shortened to about 100 kohm.
     - function bench prints ramp_drive_v and off_peak_ma at every corner and at the crossings, and the ramp_current row of signoff/rail_clamp.toml holds the clamp current. The finding did hold at the crossing of fast devices with wcs passives at -40 C, where the first cut's clamp drew 151 mA, so the trigger was shortened.
   * - R16
     - The tone starts 1.5 us after EN. A larger RB (CB + Cgs) leaves the gate short of its final value at the slow corners and the gain reads low.
     - low
     - The function post script fails when the gate has not settled within 2 % before the tone.
     - function_tt and function rows at every corner.

   * - R17
     - A 2 kV human-body-model discharge (100 pF, 1.5 kohm, 7.5 uH, 1 pF, VDD floating) on the extracted IP at tt puts 18.3 V on the pad and 14.4 V on M1's gate with the pad positive to VSS, and VDD reaches 4.57 V and is still 3.58 V at 300 ns. LT's 9.7 ohm drops about 11.6 V at 1.2 A, CB couples the pad to the gate, and the clamp's 100 ns trigger and 300 um BigFET were sized for the 8 V pulse.
     - high
     - Secondary diodes at M1's gate to both rails (gate_diodes), and a rail clamp for 1.5 A that stays on for at least 500 ns.
     - hbm_gate and hbm_rail rows of signoff/lerret.toml, PS and ND at every corner and NS, PD and the rail mode at tt; hbm_clamp_v and clamp_on rows of signoff/rail_clamp.toml at six corners; every mode at every corner in ``make hbm`` (doc/hbm.rst).
   * - R18
     - The kit's MOS junction current turns linear above IMAX (1.54 mA NMOS, 1.66 mA PMOS per instance), so each instance adds 16 to 17 ohm at ESD currents, and the models have no breakdown or snapback. A 4.5 V row on the pad or an ESD diode's drain would follow the instance count, not the silicon, and cannot be met even with LT at 2 nH.
     - high
     - Rows bind only M1's gate to source, VDD to VSS and the current per um of junction. The pad and the ESD drains are printed, and the datasheet states the IMAX and snapback limits beside them.
     - hbm benches print pad_peak_v, dn1_drain_gate_v and dp1_drain_gate_v; datasheet ESD section.
   * - R19
     - A distributed line of four identical full sections gives S11 of -8.7 dB at 10 GHz against the variant's -10 dB, and three sections with half ends give about 400 fF of junction at ff_cold against 600 fF.
     - medium
     - Pad, C/2, L, C, L, C, L, C, L, C/2, with esd_section drawn at C/2 and repeated at the inner nodes.
     - line_loss and line_s11 rows of signoff/lerret/wide.toml and the diode_cap row on the wide top, at every corner: S11 of the line alone at most -21.1 dB (ff_cold) and its loss at most 0.42 dB (ss_hot) from 0.1 to 10 GHz, and 791 fF of junction at ff_cold, in the CI run on commit fa63c82 (extracted). The section_cap row of signoff/esd_section.toml holds each section to 75 fF.
   * - R20
     - Five 2 kV modes at five corners, at about 200 s a run, add about 27 minutes to CI.
     - medium
     - PS and ND, the paper's critical modes (Section 4.4), run at every corner in CI, and NS, PD and the rail mode at tt. The full matrix is ``make hbm``, recorded outside CI.
     - CI's printed bench times; doc/hbm.rst. The wide top runs PS and ND at tt alone in CI, and ``make hbm`` runs them at every corner. The CI run on commit fa63c82, both tops and every cell, took about 19 minutes, part of it beside a ``make crossings`` run.
   * - R21
     - A smaller LT (2 or 3 nH with CT of 1.6 to 2.4 pF) fails the tank_cap row of esd_tanks at every corner, and with 2 nH the stretch noise figure at tt moves from 2.85 dB to about 3.08 dB. By R18 it would not bring the pad under 4.5 V anyway.
     - medium
     - Not taken. LT stays 6.3 nH.
     - tank_cap row of signoff/esd_tanks.toml and nf_stretch.
   * - R22
     - The clamp's ramp current (0.012 mA at ff_hot with 300 um) scaled to a 1500 um BigFET of the same device is about 0.06 mA, over the 0.05 mA ramp row.
     - low
     - The BigFET's length was tried against the ramp row. A longer channel leaks more in this kit (5.6 uA at l 0.13 against 16.7 uA at l 0.2, 1500 um at ff_hot), so l stays 0.13 um. The current came from M1's gate lifted through its gate-drain capacitance early in the ramp, which R3 now holds down (doc/notes/clamp-ramp-gate-lift.rst).
     - ramp_current row of signoff/rail_clamp.toml at six corners, 0.016 mA at ff_hot in the CI run on commit e9b04e6 (extracted).
   * - R23
     - ``make`` built the netlists and the model only, so ``signoff run`` after it failed for want of the layout and the merged extraction, and ``make signoff`` ran lerret.toml but not the cell configurations.
     - low
     - The default target builds everything that the configurations read, and ``make signoff`` runs every configuration, as CI does through it.
     - .ci/run calls ``make`` and ``make signoff`` in a clean clone.
   * - R24
     - .ci/run installed the package editable into the machine's Python, so a CI run in a clone pointed the working tree's rfmeas at the clone.
     - low
     - CI installs into a virtual environment under build/.
     - .ci/run.

   * - R25
     - CB (RFI to LGA, one 4.9 pF cap_cmim) sees the pad less M1's clamped gate under 2 kV, 14.0 to 14.5 V at 1.22 A (scratch, extracted), against the kit's 15 V minimum MIM breakdown. CT1 and CT2 carry LT's drop, 11.5 to 11.7 V. No row covered it.
     - high
     - CB and each CT are two cap_cmim halves in series (doc/notes/mim-stress.rst). Each 2 kV deck and the zap print the peak across every cap_cmim and the largest as mim_v.
     - hbm_mim rows of signoff/lerret/tank.toml and wide.toml, at most 15 V in every mode that runs (PS and ND at every corner, NS, PD and rail at tt on the tank top, PS and ND at tt on the wide top). ``make hbm`` on commit b270c92 (extracted) reads at most 8.86 V on the tank top (CB's LGA half, NS and ND at ff_hot) and 2.69 V on the wide top, against the 13 V aimed at.
   * - R26
     - The source gave 1.22 A into a short, near the floor of the standard's 1.20 to 1.48 A window for 2 kV, and every stress scales with the current. At 1.48 A the single CB read 16.55 V and CT1 13.67 V in PS at tt (scratch copy with the earlier cells, schematic).
     - high
     - Every 2 kV deck charges the same network to hbm_volts, 2425 V, which gives 1.48 A into a short. The rows that existed stay as they were, now at this current.
     - tests/test_hbm.py holds the 1.48 A setting, in both polarities, and the 2000 V one to the standard's waveform, and checks that the setting reads 1.48 A within 5 mA. Every 2 kV row in CI on commit b270c92 is met at 1.48 A.
   * - R27
     - One 9.75 pF half of CB needs about 6500 um2, over the 5625 um2 per device of rule MIM.g, and the middle node of two series MIMs has no DC path.
     - medium
     - Each half of CB is two 57 um devices in parallel, each half of CT one 31.8 um device. Each middle node has an rhigh bleed of 150 kohm (117 kohm at bcs) to the pad side and a label, and esd_tanks has a VSS pin for the bleeds' bodies. The halves cost 0.1 dB of NF and 2.5 dB of S11 at tt on the tank top, with Lg kept at 7.0 nH.
     - signoff's DRC of every cell, whose maximal deck applies MIM.g (no error in the main run). The tank_cap row (682 fF at ff_cold against 675 fF), the rf, esd and stability rows on both tops, and the MIM rows that read each half on the extraction.
   * - R28
     - DN1, DP1, DG1 and DG2 were 0.13 um, while the layout rules recommend at least 0.36 um for I/O devices, and the thin-oxide MOS breaks down at 2.0 to 2.7 V drain to source and 12 V at the junction. Under 2 kV the reverse-biased ESD diode's drain reads 15 to 20 V.
     - medium
     - All four take 0.36 um with the same junction areas and perimeters (doc/notes/esd-diode-length.rst). The datasheet cites the ratings beside the 2 kV table and says what the model cannot show. The overstress of the reverse-biased diode stays open in signoff/pending.
     - esd_diodes and gate_diodes configurations, the diode_cap row and the 2 kV rows. The diode_cap row read 681.8 fF at ff_cold in CI on commit 68d97b3, wiring included, and reads the junctions alone since R35.
   * - R29
     - The clamp's start-up after a power-up edge had no row, was measured only to the first release and only through 0.5 ohm, and its run ended at 5 us. An earlier hold design never let go through 10 ohm at ff_hot.
     - medium
     - The edge bench powers four clamps with a 10 ns edge through 0.5, 10 and 20 ohm and from a 20 mA current-limited supply, for 8 us.
     - edge_release (at most 5 us) and edge_current (at most 0.05 mA) rows of signoff/rail_clamp.toml at its six corners: 2.27 us at ss_cold and 0.006 mA at ff_hot in the main run. The earlier hold design reads 8 us and 72.7 mA on the same bench (scratch schematic at ff_hot).
   * - R30
     - The disabled VDD current was printed at tt only (0.11 uA). At ff_hot it reads 6.1 uA, most of it the BigFET's leakage, and with EN low the IP also sinks IREF's 100 uA.
     - low
     - The power bench prints the disabled VDD current, the clamp's share from a second clamp on its own supply, and the IREF current, at every corner. The datasheet's power table carries them and says that the reference must be switched off with EN.
     - disabled_current row of signoff/lerret.toml (at most 10 uA) at every corner on both tops, 6.13 uA on the tank top at ff_hot in the main run.
   * - R31
     - benches/ held the decks beside seven scripts that record runs for the datasheet, and the lookup of the netlists' source existed twice.
     - low
     - The recording scripts moved to records/ in one step, with their helpers in records/recorded.py, and conv_reference.py uses its layout_source.
     - ``make hbm``, ``make crossings``, ``make conv-reference``, ``make two-tone``, ``make touchstone`` and ``make plots`` rerun on commit b270c92 after the move.
   * - R32
     - The extraction holds capacitance only, so no run saw the metal that carries the discharge. In esd_diodes each diode's body current reached its pin through the tap ring's Metal1, 0.16 to 0.26 um wide, and each drain through a 1 um Metal2 bus with 112 contacts. Every pin was a 0.1 um label. At 1.48 A the path read 7.5 to 11 A per um2 of metal and 13 mA per contact, against 0.33 A/um2 and 5.8 mA in the kit's 2 kV pad diode. esd_section (3.1 A/um2), gate_diodes (10 mA per drain contact) and the rail clamp's Metal3 rails (0.38 A/um2 with a pin across the rail) were over too.
     - high
     - Every drawn ESD terminal is held at its 2 kV peak to the kit diode: 0.36 A/um2 of metal, 5.8 mA per contact, 18.5 mA per Via1 to Via4 cut. esd_diodes and esd_section have contact and Via1 arrays over their drains and wide body taps with Metal2 trunks, gate_diodes has two contact columns per drain, and the rail clamp has TopMetal1 trunks over its rails. Every pin lies across its trunk (doc/notes/esd-current-path.rst).
     - tests/test_esd_paths.py runs layout/esd_paths.py on the built GDS against each terminal's current from ``make hbm`` and fails over a limit, and fails a test-drawn 1 um bus. Every terminal is within the limits on commit 49c8050, 0.333 A/um2 at worst. The esd_diodes, esd_section, gate_diodes and rail_clamp configurations and the diode_cap, esd_loss, NF and S11 rows on both tops in the main run.
   * - R33
     - CB's bleed (150 kohm on CB's middle node with two 9.75 pF halves) had a 2.9 us time constant. At ss_cold M1's gate was 661.3 mV at the tone against 676.1 mV at its DC point, and the function gain read 0.24 to 0.47 dB under the rf gain at every corner on both tops. The settle figure took the value at the tone as final, so a slow tail passed.
     - high
     - The function bench runs an operating point with EN high, and the post script holds M1's gate to 1 % of it for 300 ns before the tone. RCB is 1.5 Mohm, which shrinks the tail that CBM's decay leaves on the gate by RB/4RCB, and gear's step is tightened (trtol 0.3) so that the tone is not damped (doc/notes/cb-bleed-settle.rst). RCB's rhigh ends cost 0.04 dB of NF at tt.
     - tests/test_settle.py, where a fast step with a 3 % tail of 3 us fails. The enable_settle row (function.ton_ns, at most 1 us) at every corner on both tops, 909 ns at ss_cold in the main run. The function gain lies within 0.047 to 0.080 dB of the rf gain at 2.45 GHz (scratch rf and function runs of every corner on both tops).
   * - R35
     - The junction row counted extracted wiring. The drain sources also drove about 27 fF of wiring from AP and KN to the rails on esd_diodes and about 40 fF over the line's sections, so ff_cold read 681.8 fF where the junctions alone were about 654 fF.
     - medium
     - esd_post.py subtracts every extracted capacitor between the driven drains and the rails, read from the netlist that ran, and prints the wiring beside. The tank top's total counts its CDM pair.
     - tests/test_esd_post.py, with known wiring in both node orders and a garbled value that fails. The diode_cap row at every corner on both tops, 757 fF on the tank top and 749 fF on the wide top at ff_cold in the main run.
   * - R36
     - README said that no bench bound the MIM stress, R28 above cited 674 fF at ff_cold where the run read 681.8 fF, and doc/notes/mim-stress.rst gave about 3 us for every middle node where CT's read 0.46 us.
     - low
     - Each corrected from its run.
     - The documents against the main run.
   * - R37
     - At touchdown LT1, LT2 and Lg carry no current, so CT1 or CT2 is the only fast path from a charged die to the pad. Without a CDM path the tank top's pad reached 97.6 V and CT2's halves 46 V in cdm_pos at tt, with M1's gate to source at 6.9 V (extracted).
     - high
     - cdm_diodes, the kit's 4 kV ESD diodes (diodevss_4kv, diodevdd_4kv) directly on RFIN, chosen because their level-1 model keeps a series resistance that scales with the junction and a breakdown near 11 V, where the MOS models add about 15 ohm an instance (doc/notes/cdm-diodes.rst). Its 102 fF of junction counts in the junction total, and Lg is retuned to 8.0 nH. The rail clamp's BigFET gate is coupled to VDD so that it turns on within the CDM edge (doc/notes/clamp-cdm-coupling.rst).
     - CDM benches at 500 V, both polarities, both tops, every corner in CI, with rows on M1's gate to source, VDD to VSS and every MIM. The planted fault cdm_pair_left_out is caught by cdm_mim_pos. tests/test_cdm.py holds the source to the small verification module's peak and rise.
   * - R38
     - The plan blamed LT's size for loss that the tank's tuning causes, and LT's 9.7 ohm put the pad at 17.5 to 20.2 V at 1.48 A.
     - high
     - Three attempts at LT of 2.5 nH or less tuned from 2.10 to 2.30 GHz (doc/notes/tank-retune.rst). The best put the pad near 11 V without the CDM pair but only 0.6 to 1.0 V lower than the 6.3 nH tank with it, for 0.19 dB of NF, so the tank stays at 6.3 nH. The pad falls to 6.9 to 7.5 V in PS and 5.4 to 6.5 V in ND at 1.48 A because the CDM pair carries the discharge.
     - The attempts' scratch runs. doc/hbm.rst from make hbm, and the 2 kV rows in the main run.
   * - R39
     - A gate-tied diode's gate overlaps its drain, so the idle diode's thin oxide sees the drain's whole voltage: DN1 read 18.56 V drain to gate in PS at tt and DP1 20.13 V in ND at ss_hot.
     - high
     - Every 2 kV and CDM deck prints the drain-to-gate peak of DN1, DP1, DG1 and DG2 (DS1 and DS2 on the wide top) and the largest as oxide_v. The kit's diodes of the CDM pair have no gate and print their reverse voltage. The models have no snapback, so the peaks are printed and the item stays open in signoff/pending with the best figure on each top.
     - doc/hbm.rst and doc/cdm.rst, every mode and corner. signoff/pending, device_ratings.
   * - R42
     - On the Debian system Python the README's set-up failed: pip refused to install outside a virtual environment, scikit-rf 1.3.0 needs typing_extensions without declaring it, and the path tests import KLayout's module from the machine's site packages. CI's virtual environment saw those site packages and hid all three.
     - medium
     - pyproject.toml declares typing_extensions and klayout (0.30.8, as the machine's KLayout). The Makefile builds build/venv with no site packages and runs every Python step and signoff's scripts in it, so the README's two commands are make typical and make test, and .ci/run calls the same targets.
     - The README's two commands in a fresh clone with an empty HOME and only the system's Python 3.13 on PATH, both passing. CI in a clean clone.
   * - R43
     - Trim code 11 drew 10.08 mW at tt against 10 mW, since TRIM1 switched two of nine units.
     - low
     - TRIM0 switches half a unit and TRIM1 one. Code 01 is unchanged.
     - power_code00 to power_code11 rows, both tops.
   * - R44
     - The extracted clamp drew 6.98 mA in the 1 us ramp at ff, 85 C, 1.32 V, wcs passives (ramp bench, commit 96a9f4c).
     - low
     - Trigger about 41 kohm, R3 25 kohm, M4 18 um.
     - ramp_current at ff_hot_wcs, signoff/rail_clamp.toml.
   * - R45
     - The datasheet's zap section gave the pad at 3.07 V and M1's gate at 1.78 V, from before the CDM pair and C3.
     - low
     - Figures from CI on bb59506.
     - pad_peak rows, both tops. The gate figures are printed only.
   * - R46
     - clamp_on read 497 ns at ss, -40 C, bcs passives (hold bench, commit f25f101).
     - low
     - M4 30 um, C2 0.5 pF, R2 3.4 Mohm.
     - clamp_on at ss_cold_bcs, signoff/rail_clamp.toml.

Two remarks were not taken. One put LT1's DC resistance near 1 ohm, but the specification applies the Q of 10 at DC too, so 6.5 nH carries 10 ohm. The other suggested precharging VDD in the zap bench, which would change the specification's test condition, so the row's reason serves instead.
