IREF pin too high with the enable switch on
===========================================

The IREF pin sat at 0.89 V in the first cut (a scratch power run at tt on the schematic), too close to a reference's compliance at 1.08 V.

Cause. A single 2 um NMOS switch from IREF to NB dropped 0.26 V at 100 uA.

Fix. The switch is a 4 um NMOS with a PMOS beside it, which drops 0.155 V, and the pin now sits at 0.79 V enabled (iref_volts of the power bench in `signoff run signoff/lerret.toml`, tt, schematic). With EN low the 0.5 um dump NMOS holds the pin at 0.19 V (scratch run, schematic).
