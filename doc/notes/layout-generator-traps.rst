Layout generator traps
======================

Drawing the six cells with Magic's IHP device generators met four faults. Each showed as a failed DRC, LVS or extraction item of `signoff run signoff/CELL.toml`, or as a misplaced device, before the cell passed.

- The rhigh snake generator stops before it paints the poly between the last finger and its end contact, so R1 of rail_clamp came out open. draw.tcl paints that piece into the resistor's own cell, so its salicide block is generated with it.
- A device drawn after other shapes landed offset, because the generator starts from the current box. The place procedure resets the box before each device.
- Magic writes rhigh without EXTBlock and nSD, and rppd without EXTBlock, so the kit's rules and the extraction saw no resistor at RL. draw.tcl copies the markers from the resistor's own layers in a short KLayout step after `gds write`.
- A guard ring around rhigh or rppd puts contacts too close to the salicide block (Rhi.d, Rppd.c), and the generator's gate via on a 0.5 um device comes within 0.12 um of the source and drain Metal2 (M2.b). The resistors are drawn without rings and tie their bodies to VSS through the substrate, and the small devices take their gate via through a short Metal1 jog.
