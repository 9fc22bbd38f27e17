ESD diode channel length
========================

DN1 and DP1 (esd_diodes) and DG1 and DG2 (gate_diodes) were drawn at 0.13 um. The kit's layout rules recommend at least 0.36 um for I/O MOS devices (SG13G2 Layout Rules, ESD Protection Devices), and the thin-oxide device at 0.13 um is rated for a BVDSS of only 2.0 to 2.7 V. Under 2 kV the reverse-biased pad diode sees 18.6 to 19.6 V from drain to gate. All four devices now take l=0.36u. Widths, finger and instance counts, ad, as, pd and ps are unchanged.

Layout
------

layout/draw.tcl places the rows from the length. The long drains keep 18 um (DN1) and 30 um (DP1), and the gate diodes' pitch is the length plus 0.38 um, so each shared strip keeps its 0.38 um. The extraction gives the same ad, as, pd and ps for every device as at 0.13 um. esd_diodes grows from 2961 to 3002 um2 and gate_diodes from 56.1 to 63.4 um2. The fault tests/faults/dn1_gate_strap.patch only moved down by five lines, and it is still caught by LVS.

esd_section already drew its devices at 0.36 um through diode_row. Its rebuilt GDS has the same geometry as the old one (KLayout's LayoutDiff; the bytes differ only in the write time), and `signoff run signoff/esd_section.toml` passes.

Figures
-------

No row was lost, so no device keeps 0.13 um. The cells' own rows, from `signoff run signoff/esd_diodes.toml` and `signoff run signoff/gate_diodes.toml` (extracted, SIGNOFF PASS before and after), at the worst corner:

=========  ==================  ==================
row        0.13 um             0.36 um
=========  ==================  ==================
diode_cap  681.3 fF, ff_cold   674.4 fF, ff_cold
dn_drop    1.114 V, ss_cold    1.116 V, ss_cold
dp_drop    1.101 V, ss_cold    1.102 V, ss_cold
gate_cap   6.91 fF, ss_hot     6.42 fF, ss_hot
=========  ==================  ==================

The tank top at tt, every cell extracted (`signoff sim signoff/lerret.toml BENCH --corner tt -D variant=tank`, both times on the 1.48 A decks):

=====================  =========  =========  =========  =========
figure                 PS, 0.13   PS, 0.36   ND, 0.13   ND, 0.36
=====================  =========  =========  =========  =========
gate_source_v          2.562 V    2.580 V    2.202 V    2.343 V
rail_v                 1.658 V    1.658 V    1.683 V    1.685 V
dn1_ma_per_um          0.311      0.315      10.15      10.17
dp1_ma_per_um          5.935      5.931      0.0338     0.0338
gate_diode_ma_per_um   9.686      9.699      9.972      9.983
pad_peak_v             18.93 V    19.00 V    19.50 V    19.60 V
=====================  =========  =========  =========  =========

The esd bench at tt read diode_cap_ff 770.3 and then 763.3 fF, il_db 0.3334 and then 0.3326 dB, and nf_db 0.3260 and then 0.3252 dB.

The junctions themselves do not move. The junction bench on the schematic reads 741.2 fF at tt at both lengths (`signoff sim signoff/esd_diodes.toml junction --corner tt --schematic`, and the same deck run by hand with l=0.13u). The 7 fF lost is wiring. In the extraction KN to VSS fell from 11.7 to 8.1 fF and AP to VDD from 11.4 to 7.9 fF. G's wiring fell in the same way, by 0.5 fF.

The 0.14 V rise of the ND gate figure comes from gate_diodes. We ran the generated ND deck by hand with one cell put back at 0.13 um (scratch, not kept). With gate_diodes at 0.13 um the gate read 2.205 V, and with esd_diodes at 0.13 um it read 2.340 V. The 0.1 V on the pad peak follows esd_diodes in the same runs. The gate's peak comes 62 to 65 ns into the discharge, with VDD grounded and VSS near -1.46 V, when G stands 0.74 V (0.13 um) or 0.89 V (0.36 um) above VDD on DG2. DG2's DC forward drop and its off-state current differ by under 5 mV and well under 1 nA between the lengths (scratch DC decks at tt), so the difference lies in the transient. We did not take it apart further. The row allows 4.5 V.

The wide top shares gate_diodes. Its hbm_ps and hbm_nd benches at tt (`-D variant=wide`) read a gate to source of 2.279 V and 1.041 V, against 2.275 V and 1.033 V from the same decks run by hand with gate_diodes at 0.13 um.

Only tt was run on the tops. The models have no breakdown or snapback at either length, so no run shows what the longer channel gains on silicon.
