ESD current path in esd_diodes and esd_section
==============================================

The extraction holds capacitance only, so no sign-off run sees the metal that carries the 2 kV discharge. We hold every drawn ESD terminal to the kit's 2 kV pad diode (diodevdd_2kv) at its peak current: at most 0.36 A per um2 of metal cross-section, 5.8 mA per contact and 18.5 mA per Via1 to Via4 cut. The pad diodes are designed to 1.48 A and one line section to 0.6 A.

Failing case
------------

Each pin of both cells was a 0.1 um label. In esd_diodes the drain current reached AP or KN through a 1 um Metal2 bus, and only the contacts of the strips next to the gates took it up, 112 per diode under 96 Via1. The body current reached VDD or VSS through the ring's Metal1, 0.16 um wide, to a pin at the ring's corner. `python3 layout/esd_paths.py esd_diodes esd_section` on the old GDS, with a scratch currents file at 1.48 A and 0.6 A, read:

====================  ==============  ===========  ===========
terminal              least section   metal        contact
====================  ==============  ===========  ===========
esd_diodes AP, KN     0.196 um2       7.55 A/um2   13.2 mA
esd_diodes VDD, VSS   0.134 um2       11.0 A/um2   2.6 mA
esd_section, each     0.196 um2       3.06 A/um2   2.1 mA
====================  ==============  ===========  ===========

Even with full-width pins, esd_section's 2.4 um trunks and strap had been drawn for 0.4 A. The line's first half section carries up to 0.59 A.

Fix
---

In esd_diodes a contact array fills each drain under a Metal1 plate, with a Via1 array up to one Metal2 plate over all the drains of the row. The plate is 4.5 um wide and is the drain's trunk. A 2.6 um tap beside the ring's lower side, with a Via1 array up to a Metal2 trunk, carries the body. DP1's tap and trunk now lie between the rows, so its sources drop straight onto them, and DP1 moved down by 0.7 um. Each pin lies across its trunk over the middle source strip, so each half of the row feeds one side. The taps have no contacts under their pins, which makes every contact reach the pin through the trunk's whole section.

In esd_section the taps became the same kind of tap, with the VSS and VDD pins across the middle of their trunks. Only one of DS1 and DS2 conducts at a time, and its whole current reaches RF from one side of the pin. The RF strap is therefore 3.6 um wide, 1.76 um2 of Metal2 for 0.6 A.

The contacts keep the clearance of the kit's diode. In diodevdd_2kv (sg13g2_pr.gds, read with KLayout) the least distance from a contact to the anode's diffusion edge is 0.10 um. The drawn fill contacts stand 0.64 um from a gate and 1.1 um from the diffusion's edge. The generator's own strip contacts keep 0.11 um to the gate, as before. The drains are unchanged, so the extraction still gives ad 45p and pd 23.19u per DN1 finger and ad 75p and pd 35.19u per DP1 finger.

We kept the metal's edges over the drains, where their fringe lands on the drain itself. A Metal2 plate with a narrower Metal3 plate over it gave 28.4 fF of wiring on AP against 25.3 fF for the single Metal2 plate, because the Metal3 edges reach the substrate (scratch extractions, not kept).

The per-contact figure assumes that the current shares the terminal's contacts evenly. A DC operating point of DN1 and DP1 at tt (scratch deck, not kept) puts 5% of DN1's current and 2% of DP1's through their sources at 1.6 A, so the body taps carry nearly all of it.

Figures
-------

`python3 layout/esd_paths.py esd_diodes esd_section`, with the same scratch currents file:

==================  ========  ========  ===========  ===========  ===========
terminal            contacts  Via1      section      metal        contact
==================  ========  ========  ===========  ===========  ===========
esd_diodes AP       2672      1536      4.410 um2    0.336 A/um2  0.55 mA
esd_diodes KN       1616      936       4.410 um2    0.336 A/um2  0.92 mA
esd_diodes VDD      3296      1315      5.327 um2    0.278 A/um2  0.45 mA
esd_diodes VSS      2074      815       5.327 um2    0.278 A/um2  0.71 mA
esd_section RF      286       260       3.528 um2    0.170 A/um2  2.10 mA
esd_section VDD     426       120       3.650 um2    0.164 A/um2  1.41 mA
esd_section VSS     424       120       3.650 um2    0.164 A/um2  1.42 mA
==================  ========  ========  ===========  ===========  ===========

For DS1 alone on RF we counted 118 contacts, 105 Via1 on every path and 1.757 um2 of strap with our own KLayout script (5.1 mA, 5.7 mA and 0.34 A/um2 at 0.6 A). DS2 has 168 contacts and 155 Via1.

The extra metal adds wiring capacitance. In esd_diodes AP rose from 17.7 to 25.3 fF and KN from 12.2 to 17.2 fF, and esd_section's RF went from 7.2 to 7.1 fF. `signoff run signoff/esd_diodes.toml` read diode_cap 681.8 fF at ff_cold, against 674.4 fF before, and `signoff run signoff/esd_section.toml` read section_cap 98.7 fF against 98.8 fF. Both tops at tt (`signoff sim signoff/lerret.toml BENCH --corner tt -D variant=TOP`):

===================  ============  ============  ============  ============
figure               tank before   tank after    wide before   wide after
===================  ============  ============  ============  ============
esd_loss             0.3504 dB     0.3520 dB     0.3337 dB     0.3337 dB
diode_cap            763.3 fF      770.7 fF      892.7 fF      891.8 fF
line_loss                                        0.3962 dB     0.3962 dB
line_s11                                         -27.85 dB     -27.81 dB
nf                   2.947 dB      2.948 dB      2.817 dB      2.818 dB
s11                  -15.13 dB     -15.20 dB     -20.35 dB     -20.54 dB
===================  ============  ============  ============  ============

Only tt was run on the tops. The models have no snapback, and the current limits come from the kit's rated cell, not from a failure model of our own devices.
