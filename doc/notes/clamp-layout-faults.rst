Rail clamp layout faults
========================

Drawing the 2 kV rail clamp met three faults in `signoff run signoff/rail_clamp.toml --only drc,lvs`, and one in its extraction.

- LVS put the row's PMOS sources, their n-well and R1 on a net of their own. draw_tracks ends each Metal3 track at its last stub, so the VDD and VSS tracks stopped 2 um short of the Metal4 straps to M1's rails. The VSS side looked joined only through the substrate. Both tracks are now drawn on to the straps.
- TopMetal1 space (TM1.b, 1.64 um) failed where the trigger's via stack meets C1's top plate. The stack's pad is 2.1 um wide and the 2.0 um wire left a 0.05 um step 1.3 um from the plate's edge. The wires to both top plates are 2.1 um wide, as wide as the pad.
- Metal3 space and area failed at R2's via to the hold track, which ended 0.1 um short of it.
- R2 drawn 0.48 um longer per finger than the schematic's l, as R1 is, came out of the extraction with l 19.824 um and b 24. With 25 fingers the extraction takes more for each bend, so R2 is drawn 0.66 um longer and reads l 20.004 um.
