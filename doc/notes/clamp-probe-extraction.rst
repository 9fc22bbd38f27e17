Clamp current probe lost in the extraction
==========================================

The zap and function benches read the rail clamp's current from `@n.xdut.xclamp.xm1.nsg13_lv_nmos[ids]`. Once rail_clamp was drawn, its extraction held thirty renumbered one-finger devices, so that device no longer existed.

Cause. Net names survive the extraction, device names do not.

Fix. Both benches read the clamp at its gate net, xdut.xclamp.drive, which the extraction keeps. The zap bench prints clamp_drive_v and vdd_end_v at 100 ns, and the function bench prints ramp_drive_v during the ramp beside off_peak_ma, the supply current with EN low. The clamp's own configuration holds its current during a ramp as a row.
