Rail clamp on during power-up at fast, hot devices with wcs passives
===================================================================

At the crossing of ff devices, 85 C and 1.32 V with res, cap and hbt at wcs, the extracted clamp drew 6.98 mA during the 1 us supply ramp, against the 0.05 mA of its ramp_current row (`signoff sim signoff/rail_clamp.toml ramp --corner ff_hot_wcs` on commit 96a9f4c, which added the crossing as a seventh corner). A scratch copy of the deck that also saved the clamp's nodes read the BigFET's gate at 0.32 V at the end of the ramp. The sixth corner of that configuration is fast and cold, and no run had paired fast, hot devices with wcs passives since the CDM repair (doc/notes/clamp-cdm-coupling.rst) made M3 192 um.

Cause
-----

During the ramp the trigger (R1, about 100 kohm with C1's 1 pF) lagged VDD by 0.18 V. At fast, hot devices the 192 um inverter PMOS M3, whose gate is the trigger, conducts in weak inversion at that lag. With C3's coupling it lifted the gate to 0.32 V against R3 and the long M2, and 1500 um of BigFET then conducts milliamperes. M3's own current is most of the fault. With the gate tied to VSS through 1 ohm in a scratch copy of the extraction the ramp still drew 0.044 mA, so no pull-down on the gate alone could mend it.

Attempts
--------

Scratch copies of the extracted clamp at the crossing, ramp bench and, for each candidate, the step, 2 kV, hold and edge benches at all seven corners:

=====================================  ============  ==========================================
change                                 ramp_ma       other rows
=====================================  ============  ==========================================
none                                   6.98 mA
R1 segments 4 um                       0.170 mA
R1 segments 3 um                       0.079 mA
R1 segments 2 um                       0.050 mA      clamp_on 284 ns at tt, 228 ns at ff_cold
R1 2 um, R3 segments 1 um              0.026 mA      clamp_on 277 ns at tt
R1 2 um, R3 1 um, M4 18 um             0.027 mA      all met
=====================================  ============  ==========================================

A shorter trigger alone leaves too little time for M4 to set the hold under the 100 mA step, where VDD sits near 0.7 V, so M1 let go before 500 ns. Three 6 um devices for M4 set it again.

Fix
---

- R1's five rhigh segments are 2 um instead of 6 um, about 41 kohm, so the trigger lags VDD by 0.07 V in the ramp with wcs passives.
- R3's segments are 1 um instead of 2 um, about 25 kohm, against C3's and M1's gate-drain coupling.
- M4 is 18 um instead of 6 um. In the layout two of M3's row devices move into its multi-finger device, and M4's new devices take their places, so the cell's outline does not change.

Results
-------

`signoff sim signoff/rail_clamp.toml BENCH --corner CORNER` on commit 920f8ab, extracted:

===========  ========  ============  ===========  ==========  ============  ============
corner       clamp_v   ramp_current  hbm_peak_v   clamp_on    edge_release  edge_current
===========  ========  ============  ===========  ==========  ============  ============
tt           0.759 V   0.0052 mA     1.694 V      1362 ns     1.392 us      0.10 uA
ss_cold      0.822 V   0.0054 mA     1.808 V      >= 1500 ns  2.157 us      0.2 nA
ss_hot       0.803 V   0.0049 mA     2.047 V      >= 1500 ns  1.650 us      0.12 uA
ff_cold      0.726 V   0.0053 mA     1.469 V      1074 ns     1.102 us      0.03 uA
ff_hot       0.697 V   0.0168 mA     1.616 V      925 ns      0.928 us      6.98 uA
ff_cold_wcs  0.703 V   0.0062 mA     1.469 V      >= 1500 ns  2.196 us      0.03 uA
ff_hot_wcs   0.663 V   0.0266 mA     1.616 V      >= 1500 ns  1.876 us      7.14 uA
limit        2.6 V     0.05 mA       3.5 V        500 ns      5 us          50 uA
===========  ========  ============  ===========  ==========  ============  ============

On the whole tops at the crossing (a scratch copy of signoff/lerret.toml with the corner added, function bench, extracted, EN low), the supply current's peak during the ramp is 0.028 mA on both tops. That run was not made before the fix.

The same commit, `signoff sim signoff/lerret.toml BENCH --corner CORNER -D variant=TOP`, extracted, leaves the CDM and 2 kV figures as they were: M1's gate to source in cdm_neg at ss_hot 4.40 V (wide) and 4.06 V (tank), in hbm_ps at ss_hot 2.81 V (tank) and 2.69 V (wide). The idle diodes' drain-to-gate peaks of device_ratings read 7.53 V (tank, hbm_ps, ss_hot), 5.98 V (wide, hbm_ps, ss_hot), 17.62 V (tank, cdm_pos, ff_hot) and 35.42 V (wide, cdm_pos, ss_hot), as listed.

`make hbm` and `make cdm` on commit 200eb22 ran every mode and polarity at every corner (doc/hbm.rst, doc/cdm.rst). Their worst figures in the datasheet's 2 kV and CDM tables moved by at most 0.02 V. The clamp's own MIM capacitors see more than before: C1 at most 1.43 V under 2 kV (was 1.09 V) and C2 at most 2.39 V under CDM (was 1.50 V), against 15 V.

Cost
----

- The hold under a 100 mA step ends sooner at ff_hot: clamp_on 925 ns where it read 1307 ns, against the 500 ns row.
- The planted clamp_rc_swapped fault no longer lifts VDD over 2.6 V under the step (1.09 to 1.99 V over the seven corners), since the short trigger and C3 still turn M1 on. With R1 and C1 exchanged the powered clamp shorts the supply instead, 271 to 588 mA in the ramp at every corner, so the fault now names the ramp_current row.
- The 8 V zap holds the tank top's pad at 2.07 V at tt, where it read 2.05 V.
