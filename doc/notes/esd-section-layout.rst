ESD section layout
==================

esd_section is one half node of the distributed ESD line. DS1 (sg13_lv_nmos) sits in a substrate ring below DS2 (sg13_lv_pmos) in an n-well ring, each a single diode_row unit of two 0.36 um fingers facing each other across its long drain (5 x 11 um and 5 x 16 um). A wide Metal2 strap joins the two drain plates as RF, and a wide tap along the outer side of each ring takes the discharge to its Metal2 trunk (VSS under DS1, VDD over DS2). The cell is 20.5 x 18.5 um.

We met three faults before `signoff run signoff/esd_section.toml` passed. None of them was a failed sign-off item.

- The first `make build/gds/esd_section.gds` ended with four Magic CIF errors ("no room for contacts in area") at the ends of the wide taps. The taps were drawn inside the rings with their contacts 0.3 um from the sides, while the ring's own contact row reaches 0.22 um from them, so a 0.08 um sliver of contact area was left at each end. The taps are now drawn outside the ring sides, with their ends on the ring row's ends, so that tap and row make one array. The n-well is painted on over DS2's tap.
- The first `signoff extract signoff/esd_section.toml esd_section` gave 12.5 fF of wiring on RF (4.9 fF to VSS, 3.4 fF to VDD, 1.8 fF to GN, 2.4 fF to GP). The Metal2 plate covered the whole DS1 drain and ran 0.24 um from the VSS trunk, and the Metal1 plates ran 0.28 um from the gate bars. The drain contacts and the Metal1 plates now stop about 1 um short of the gate bars and the taps, and the Metal2 plates cover only the side of each drain next to the strap. RF now has 7.2 fF. An extraction of a copy without the strap, the plates and the Via1 arrays gave about 5.7 fF, which comes with the generator's devices.
- The next build gave four "parent and child disagree on CIF" errors on Via1. The drain's Via1 array overlapped the via columns that the generator draws on its own drain strips, and Magic cuts the two on different grids. The array now keeps 0.4 um clear of those strips.

The extraction reports pd with the gate-side edges included (16.19 um for each DS1 finger against the schematic's 22 um for the device). This is the same convention as the kit's default formula. LVS does not compare pd, and the difference adds well under 1 fF at tt, so the schematic keeps the values of the drawn drain without the gate edges.
