Rail clamp's hold too short at slow, cold devices with bcs passives
===================================================================

At the crossing of ss devices, 1.08 V and -40 C with res, cap and hbt at bcs (ss_cold_bcs), the extracted clamp of commit f25f101 let VDD rise past 2.6 V 496.8 ns after a 100 mA step, against the 500 ns of its clamp_on row (`signoff sim signoff/rail_clamp.toml hold --corner ss_cold_bcs`, with the crossing added as an eighth corner and the hold bench at 0.1 ns steps, which the row now keeps). With the step's edge at 3 ns instead of 2 ns the hold never set: VDD crossed 2.6 V after 152 ns.

A slow discharge also missed it. In a scratch copy of the tank top's hbm_ps deck (2 kV network of 100 pF, 1.5 kohm and 7.5 uH charged to a lower voltage, pad positive to VSS, VDD floating, OUT on 2 kohm and 200 fF, 1 us, extracted), VDD reached 3.84, 4.55, 4.86 and 4.99 V with the source at 50, 100, 150 and 200 V, against the 4.5 V that the 2 kV rows hold VDD to. The wide top read 4.86 V at 150 V.

Cause
-----

Under the step VDD sits near 0.85 V at this crossing. The trigger of bcs passives gives the detector its shortest pulse, and slow, cold devices give M4 the least current at that gate drive. M4, three 6 um devices, lifted the 1 pF C2 only to 0.52 V before the trigger caught up, just over the inverter's trip near 0.41 V, so the hold lasted about 410 ns, where it lasted 740 ns or more at the other seven corners. With a slower edge or a weaker discharge HOLD stayed under the trip. The corners and crossings that signoff/rail_clamp.toml held before were all fast devices or wcs passives, and the hold bench's 1 ns time step read 506 ns here.

Attempts
--------

Scratch copies of the extracted clamp of f25f101 with devices added or resized in the netlist, hold bench at ss_cold_bcs with the step's edge at 2, 3 and 5 ns, and for the last three the weak discharge above at 150 V:

=======================================  ==========  ==========  ==========  ===============
change                                   2 ns edge   3 ns edge   5 ns edge   VDD at 150 V
=======================================  ==========  ==========  ==========  ===============
none                                     497 ns      152 ns      151 ns      4.86 V
M6 2 um                                  507 ns      434 ns      151 ns
M6 2 um, M5 0.3 um (lower trip)          588 ns      517 ns      152 ns
M8 4 um long                             515 ns      155 ns      151 ns
M4 30 um                                 921 ns      838 ns      677 ns      4.82 V
C2 0.5 pF, R2 about 3.4 Mohm             1112 ns     1030 ns     850 ns      0.90 V
M4 30 um, C2 0.5 pF, R2 about 3.4 Mohm   1234 ns     1234 ns     1222 ns     0.83 V
=======================================  ==========  ==========  ==========  ===============

A lower trip or a weaker M8 lengthens the hold by at most 91 ns at the 2 ns edge and loses it at 5 ns, because HOLD's peak stays near the trip. M4 at 54 um (nine devices) read 1141 ns and 0.83 V as well, but nine devices do not fit in the row. C2 halved alone still let VDD reach 4.54 V at 100 V.

Fix
---

- M4 is five 6 um devices (30 um). M3's two row devices move into its multi-finger device, now 32 fingers, and M4's new devices take their places, so the cell keeps its outline (8707.8 um2).
- C2 is an 18.2 um square, about 0.5 pF, and R2 twice as long, about 3.4 Mohm, so that the hold's time constant stays while M4 lifts HOLD near VDD within the short pulse.

Results
-------

`signoff sim signoff/rail_clamp.toml BENCH` on commit b3d60de, extracted, all eight corners:

===========  ========  ============  ===========  ==========  ============  ============
corner       clamp_v   ramp_current  hbm_peak_v   clamp_on    edge_release  edge_current
===========  ========  ============  ===========  ==========  ============  ============
tt           0.759 V   0.0052 mA     1.694 V      >= 1500 ns  1.564 us      0.10 uA
ss_cold      0.822 V   0.0055 mA     1.808 V      >= 1500 ns  2.399 us      0.2 nA
ss_hot       0.803 V   0.0050 mA     2.047 V      >= 1500 ns  1.841 us      0.13 uA
ff_cold      0.726 V   0.0054 mA     1.469 V      1235 ns     1.250 us      0.03 uA
ff_hot       0.697 V   0.0169 mA     1.616 V      1178 ns     1.134 us      7.02 uA
ff_cold_wcs  0.703 V   0.0063 mA     1.469 V      >= 1500 ns  2.432 us      0.03 uA
ff_hot_wcs   0.663 V   0.0269 mA     1.616 V      >= 1500 ns  2.392 us      7.18 uA
ss_cold_bcs  0.853 V   0.0046 mA     1.808 V      1241 ns     1.229 us      0.2 nA
limit        2.6 V     0.05 mA       3.5 V        500 ns      5 us          50 uA
===========  ========  ============  ===========  ==========  ============  ============

On the schematic the same crossing reads 1113 ns (`--schematic`, same commit). With the step's edge at 2.5, 3, 4, 5, 7 and 10 ns the extracted clamp holds for 1241, 1241, 1239, 1228, 1135 and 959 ns at the crossing (scratch copies of the hold deck).

The weak discharge into the whole tank top (the scratch deck above, b3d60de's extracted clamp in the extracted cells) now holds VDD under 0.97 V wherever the hold sets:

===========  =========  =========  =========  =========  =========
corner       50 V       75 V       100 V      150 V      250 V
===========  =========  =========  =========  =========  =========
tt           0.63 V     0.66 V     0.68 V     0.72 V     0.78 V
ss_cold      0.84 V     0.76 V     0.77 V     0.79 V     0.84 V
ss_hot       0.66 V     0.69 V     0.71 V     0.75 V     0.81 V
ff_cold      0.61 V     0.64 V     0.66 V     0.70 V     0.75 V
ff_hot       0.56 V     0.58 V     0.61 V     0.65 V     0.72 V
ss_cold_bcs  3.81 V     0.91 V     0.82 V     0.83 V     0.89 V
===========  =========  =========  =========  =========  =========

At ss_cold_bcs the hold sets from about 65 V up. Under that the detector alone paces VDD: 3.27, 3.58, 3.90 and 3.86 V at 30, 40, 55 and 60 V, and 3.90 V on the wide top at 55 V, under the 4.5 V row. At ss_cold the hold does not set at 20 to 40 V either, where VDD reaches 2.15 to 2.56 V. Every such level still lies under 4.5 V, but a discharge there leaves the clamp to the detector alone.

`make hbm` and `make cdm` on the same commit ran every 2 kV mode and both CDM polarities at every corner. Their worst figures in the datasheet's tables moved by at most 0.01 V, and the wide top's CDM gate to source still reads 4.40 V at ss_hot. C2 sees more under CDM, at most 2.98 V (wide top, die positive, ss_hot; was 2.39 V), against 15 V.

Cost
----

- The hold after a power-up edge lasts longer: edge_release 2.43 us at ff_cold_wcs, where it read 2.20 us, against 5 us.
- M4's new devices leak through R2: the disabled current at ff_hot reads 7.28 uA on the tank top and 7.30 uA on the wide top (was 7.24 and 7.26 uA), the clamp's share 7.02 uA (`signoff sim signoff/lerret.toml power -D variant=TOP` on the same commit), against 10 uA.
- The netlist's device order changed, so the mismatch draws changed: the enabled power over 16 samples reads at most 8.28 mW on both tops, and the gain 19.15 to 19.54 dB (tank) and 19.26 to 19.65 dB (wide) (rf at tt, same commit).
