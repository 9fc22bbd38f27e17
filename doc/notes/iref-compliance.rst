IREF pin too high with the enable switch on
===========================================

The IREF pin sat at 0.89 V in the first cut (a scratch power run at tt on the schematic), too close to a reference's compliance at 1.08 V.

Cause. A single 2 um NMOS switch from IREF to NB dropped 0.26 V at 100 uA.

Fix. The switch is a 4 um NMOS with a PMOS beside it, which drops 0.155 V, and the pin sat at 0.79 V enabled (iref_volts of the power bench in `signoff run signoff/lerret.toml`, tt, schematic). With the replica units at 0.8 um it reads 0.75 V in the same row's run on the extracted layout (`.ci/run` on commit aeba8d3).

IREF pin with EN low
--------------------

With EN low, MDUMP sinks the reference to VSS. At 0.5 um it held the pin at 0.19 V at tt, but at the slow corners, where ENB is only 1.08 V, the pin rose to 0.71 V (ss_cold) and 0.82 V (ss_hot), well above the 0.2 V that the design expects.

Fix. MDUMP is 1 um wide, the same as MPD beside it, so the drawn row keeps its height. The pin now stays under 0.13 V at every corner. The figures are iref_v of the enable_off bench with 100 uA into IREF, from `signoff run signoff/enable_ctl.toml` on the extracted layout (the 0.5 um column is the same bench on the extraction before the change).

========  ========  ========
corner    0.5 um    1 um
========  ========  ========
tt        0.191 V   0.075 V
ss_cold   0.705 V   0.104 V
ss_hot    0.819 V   0.121 V
ff_cold   0.126 V   0.057 V
ff_hot    0.162 V   0.072 V
========  ========  ========

The extraction adds only capacitance here, so the same bench on the schematic prints the same values. With EN high the wider switch takes at most 1.3 nA from the reference (ff_hot, IREF held at 0.8 V, scratch run on the schematic).
