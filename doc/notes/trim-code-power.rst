Supply power over 10 mW at trim code 11
=======================================

Failing case
------------

The datasheet offers all four trim codes at typical, but only code 01 was held to the 10 mW supply power row. With the trim bench summing the supply as the power bench does (VDD's pin, plus IREF's pin voltage times 100 uA, with the next stage's 2 kohm AC coupled), code 11 read 10.08 mW at tt on both tops, with M1 at 8.36 mA (`signoff sim signoff/lerret.toml trim --corner tt` on commit 19ae9ee, extracted).

Cause
-----

The replica had nine 0.8 um units, eight of them on at code 01. TRIM0 switched one unit off and TRIM1 two, so code 11 left six units and M1 ran 24 % above nominal. The nominal already takes over 80 % of the budget, so two steps of 10 % or more cannot fit under 10 mW.

Fix
---

TRIM0 now switches a half unit (MREF7, 0.4 um) and TRIM1 one unit (MREF8). MREF9 is fixed. The devices that are on at code 01 are the same eight 0.8 um units as before, so the nominal bias, and with it every figure at code 01, is unchanged. Code 11 leaves seven units on.

=====  =============  =============  ================
code   M1, before     M1, now        supply, now
=====  =============  =============  ================
00     6.18 mA        6.47 mA        7.82 mW
01     6.74 mA        6.74 mA        8.14 mW
10     7.45 mA        7.11 mA        8.58 mW
11     8.36 mA        7.45 mA        8.99 mW
=====  =============  =============  ================

The figures come from the same bench at tt on commit f8db144, extracted, and the wide top reads the same currents and powers. A scratch copy of the power bench's transient at code 11 reads 8.99 mW too, and 8.47 to 9.80 mW over its 16 mismatch samples. The steps are now 4.2, 5.4 and 4.8 %, where the first cut aimed at 10 to 15 % (trim-step.rst). At the fast corners, where the supply is 1.32 V and no power row applies, code 11 reads 10.21 mW (ff_cold) and 10.27 mW (ff_hot).

The 0.4 um device's source and drain Metal1 from the kit's generator is 0.078 um2, under the 0.09 um2 minimum (M1.d), so draw.tcl pads it for any device under 0.5 um wide.
