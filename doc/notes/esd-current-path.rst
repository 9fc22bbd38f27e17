ESD current paths in the drawn cells
====================================

The extraction holds capacitance only, so no sign-off run sees the metal that carries the 2 kV discharge. We hold every drawn ESD terminal to the kit's 2 kV pad diode (diodevdd_2kv) at its peak current: at most 0.36 A per um2 of metal cross-section, 5.8 mA per contact and 18.5 mA per Via1 to Via4 cut. layout/esd_paths.py reads each terminal from the GDS, and each terminal's current is the worst of ``make hbm`` (layout/esd_currents.toml).

Failing case
------------

Every pin was a 0.1 um label. In esd_diodes the drain current reached AP or KN through a 1 um Metal2 bus, and only the contacts of the strips next to the gates took it up, 112 per diode under 96 Via1. The body current reached VDD or VSS through the ring's Metal1, 0.16 um wide, to a pin at the ring's corner. The seed paper's LCD failed at DP1 in PS by contact spiking (the impedance-isolation paper, Section 4.4), which is the failure this layout invited. `python3 layout/esd_paths.py` on the GDS of commit eed5a05, with a scratch currents file at 1.48 A for the pad diodes and the clamp, 0.6 A for esd_section and 60 mA for gate_diodes, read:

=====================  ==============  ===========  ===========
terminal               least section   metal        contact
=====================  ==============  ===========  ===========
esd_diodes AP, KN      0.196 um2       7.55 A/um2   13.2 mA
esd_diodes VDD, VSS    0.134 um2       11.0 A/um2   1.7, 2.6 mA
esd_section, each pin  0.196 um2       3.06 A/um2   2.1 mA
gate_diodes VDD, VSS   0.134 um2       0.45 A/um2   1.0 mA
rail_clamp VSS         0.196 um2       7.55 A/um2   0.5 mA
=====================  ==============  ===========  ===========

A full-width label alone would not have mended it. esd_section's 2.4 um trunks and strap had been drawn for 0.4 A, while the line's first half section carries up to 0.54 A. Each gate diode had six drain contacts, 10 mA each at 60 mA. The rail clamp's 4 um Metal3 rails, with a pin across the rail in the middle, read 0.38 A/um2 on VSS and 0.76 A/um2 with the pin at the rail's end.

Fix
---

In esd_diodes a contact array fills each drain under a Metal1 plate, with a Via1 array up to one Metal2 plate over all the drains of the row. The plate is 4.5 um wide and is the drain's trunk. A 2.6 um tap beside the ring's lower side, with a Via1 array up to a Metal2 trunk, carries the body. DP1's tap and trunk now lie between the rows, so its sources drop straight onto them, and DP1 moved down by 0.7 um. Each pin lies across its trunk over the middle source strip, so each half of the row feeds one side. The taps have no contacts under their pins, which makes every contact reach the pin through the trunk's whole section. esd_section has the same taps, and its RF strap is 3.6 um wide, because only one of DS1 and DS2 conducts at a time and its whole current reaches RF from one side of the pin.

The fill contacts stand 0.64 um from a gate and 1.1 um from the diffusion's edge. In diodevdd_2kv (sg13g2_pr.gds, read with KLayout) the least distance from a contact to the anode's diffusion edge is 0.10 um, and the generator's own strip contacts keep 0.11 um to the gate as before. The drains are unchanged, so the extraction still gives ad 45p and pd 23.19u per DN1 finger and ad 75p and pd 35.19u per DP1 finger.

The metal's edges stay over the drains, where their fringe lands on the drain itself. A Metal2 plate with a narrower Metal3 plate over it gave 28.4 fF of wiring on AP against 25.3 fF for the single Metal2 plate, because the Metal3 edges reach the substrate (scratch extractions, not kept).

gate_diodes has two contact columns in each drain (doc/notes/gate-diodes.rst). The rail clamp has a 3.68 um TopMetal1 trunk over each Metal3 rail, joined by Via3, Via4 and TopVia1 arrays, with its pin across the trunk's right end, so the whole current arrives from one side.

The per-contact figure shares the current evenly over the terminal's contacts. A DC operating point of DN1 and DP1 at tt (scratch deck, not kept) puts 5% of DN1's current and 2% of DP1's through their sources at 1.6 A, so the body taps carry nearly all of it.

Result
------

`make esd-paths` on commit 49c8050 reads every terminal within the limits. The worst figures are 0.333 A/um2 on esd_diodes' KN, 2.45 mA per contact on gate_diodes' G and 7.4 mA per Via1 cut there, or 14.7 mA per cut for one diode alone. The datasheet's layout section tables every terminal.

The extra metal adds wiring capacitance. In esd_diodes AP rose from 17.7 to 25.3 fF and KN from 12.2 to 17.2 fF, and the diode_cap row reads 681.8 fF at ff_cold against 674.4 fF before (`signoff run signoff/esd_diodes.toml` before and after). esd_section's RF went from 7.2 to 7.1 fF. On both tops at tt (`signoff sim signoff/lerret.toml BENCH --corner tt -D variant=TOP`, before and after the change, extracted):

===================  ============  ============  ============  ============
figure               tank before   tank after    wide before   wide after
===================  ============  ============  ============  ============
esd_loss             0.3504 dB     0.3520 dB     0.3337 dB     0.3337 dB
diode_cap            763.3 fF      770.7 fF      892.7 fF      891.8 fF
nf                   2.947 dB      2.948 dB      2.817 dB      2.818 dB
s11                  -15.13 dB     -15.20 dB     -20.35 dB     -20.54 dB
===================  ============  ============  ============  ============

The models have no snapback, and the limits come from the kit's rated cell, not from a failure model of our own devices.
