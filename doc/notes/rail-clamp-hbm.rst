Rail clamp for 2 kV human-body-model currents
=============================================

The rail clamp carries a 2 kV human-body-model discharge (about 1.22 A peak, 150 ns decay) from VDD to VSS. It keeps the old clamp's 100 ns RC detector and adds a hold, so that M1 stays on for about a microsecond after the detector has recovered, released by a separate timer. A slow detector would give the same on-time, but it would also lag VDD during the 1 us power-up ramp and turn the clamp on.

==========  ===========================  ==============================================
device      size                         role
==========  ===========================  ==============================================
R1, C1      rhigh 6 um x 5, 1.0 pF       detector, node ``trigger``
M3          PMOS 24 um (4 x 6 um)        pulls ``drive`` (M1's gate) to VDD while the detector fires
M4          PMOS 4 um                    sets ``hold`` to VDD while the detector fires
R2, C2      rhigh 20 um x 25, 1.0 pF     timer, discharges ``hold``
M5, M6      PMOS 0.5 um, NMOS 1 um       inverter from ``hold`` to ``release``
M7          PMOS 2 um                    keeps ``drive`` at VDD while ``hold`` is up
M2, M8      NMOS 0.5 um by 2 um          pull ``drive`` and ``hold`` to VSS once ``release`` rises
R3          rhigh 8 um x 5               holds ``drive`` low early in a supply ramp
M1          NMOS 1500 um, l 0.13         the BigFET, 150 fingers of 10 um
==========  ===========================  ==============================================

BigFET
------

During a discharge into an unpowered part the only supply of the clamp is the discharge itself, so M1's gate is driven to VDD. We therefore sized M1 from the kit's drain current with gate and drain tied (scratch DC runs of sg13_lv_nmos, 1500 um, l 0.13):

===========  ==============  ============
corner       at 1.5 V        at 2.0 V
===========  ==============  ============
tt           1.18 A          1.95 A
ss_cold      1.04 A          1.74 A
ss_hot       0.87 A          1.43 A
ff_cold      1.55 A          2.59 A
ff_hot       1.29 A          2.11 A
===========  ==============  ============

At 1.22 A this puts VDD near 1.5 V at tt and 1.8 V at ss_hot, well under the 3.0 V target. The shortest channel is kept, because in this kit a longer one leaks more at 1.32 V and ff_hot (5.6 uA at l 0.13 against 16.7 uA at l 0.2 for 1500 um), so length does not help the ramp row. What did lift the ramp current was M1's gate-drain capacitance early in the ramp, which R3 now holds down (doc/notes/clamp-ramp-gate-lift.rst).

Detector, hold and timer
------------------------

A fast rise of VDD leaves ``trigger`` behind by more than a PMOS threshold. M3 then drives M1's gate to VDD and M4 charges ``hold`` to VDD. Once ``trigger`` has caught up, M7 keeps the gate at VDD for as long as ``hold`` stays above the inverter's trip, which R2 and C2 set: about 0.8 us after a 100 mA step at ff_hot, where rhigh is lowest, and over 1.5 us at ss_cold, ss_hot and ff_cold_wcs. When ``release`` rises, the long M2 lets M1 go over a few hundred nanoseconds and the detector paces VDD's rise, as in the old clamp. M8 then holds ``hold`` at VSS, so that this slow rise cannot set the hold again (doc/notes/clamp-hold-refire.rst).

During a normal power-up ``hold`` rests at VSS through R2 and M8, so ``release`` follows VDD and M2 and R3 hold the gate down. Nothing sets the hold without the detector, and no path feeds ``drive`` back to ``hold``, so the clamp cannot latch. After a 10 ns power-up edge through 0.5 ohm it lets go within 2.3 us at every corner, and through 2, 10 and 20 ohm within 2.5 us (scratch decks, extracted).

In a part that is already powered, the detector fires but M8 has its gate at the full supply, and M4 does not overcome it once the clamp pulls VDD back to a threshold above ``trigger``. The clamp then acts as the detector alone. A 100 mA, 100 ns step into a part powered through 10 ohm held VDD at 2.0 V at tt with this clamp and 2.1 V with the old one (scratch decks, the new clamp's schematic and the old clamp's extraction). No row covers a discharge into a powered part.

Rows
----

Every figure below is from ``signoff run signoff/rail_clamp.toml``, extracted, which ends SIGNOFF PASS with DRC clean, LVS matched and the planted clamp_rc_swapped fault caught by clamp_v. With R1 and C1 exchanged the detector does not fire on the edge, only M1's gate-drain capacitance turns M1 on, and VDD peaks at 1.9 V (ff_hot) to 4.4 V (ss_cold), over 2.6 V at five of the six corners. The hold bench runs its step for 1.5 us, so 1500 ns is a lower bound. hold_release_ns is the first time that VDD jumps 0.5 V above its value at 100 ns, and edge_on_ns is how long the clamp draws over 1 mA after a 10 ns edge to the corner's supply through 0.5 ohm. hold_release_ns has no row. The hbm_peak_v figures here come from the earlier 2 kV source of 1.22 A into a short, and the edge figures from the earlier hold bench, which ran for 5 us.

===========  ========  ============  ===========  ===========  ==========  ===============  ==========
corner       clamp_v   ramp_current  hbm_peak_v   hbm_300ns_v  clamp_on    hold_release_ns  edge_on_ns
===========  ========  ============  ===========  ===========  ==========  ===============  ==========
tt           0.917 V   0.0040 mA     1.526 V      0.797 V      >= 1500 ns  1361             1460
ss_cold      1.086 V   0.0038 mA     1.624 V      0.866 V      >= 1500 ns  >= 1500          2275
ss_hot       0.967 V   0.0039 mA     1.812 V      0.848 V      >= 1500 ns  >= 1500          1746
ff_cold      0.881 V   0.0040 mA     1.345 V      0.760 V      1360 ns     1064             1149
ff_hot       0.747 V   0.0155 mA     1.457 V      0.730 V      1148 ns     830              952
ff_cold_wcs  0.880 V   0.0043 mA     1.345 V      0.756 V      >= 1500 ns  >= 1500          2275
limit        2.6 V     0.05 mA       3.5 V                     500 ns
===========  ========  ============  ===========  ===========  ==========  ===============  ==========

Start-up after an edge
----------------------

The edge bench (benches/clamp_edge.sp) now holds the start-up. It powers four clamps with a 10 ns edge to the corner's supply, through 0.5, 10 and 20 ohm and from a supply limited to 20 mA, and runs for 8 us. Two rows at every corner hold the last time that the supply current exceeds 1 mA to 5 us and the current at 8 us to 0.05 mA, so a clamp that latches, or lets go and fires again, fails. The clamp meets both without a change (`signoff sim signoff/rail_clamp.toml edge --corner CORNER`, extracted):

===========  ==============================================  ==============  ==========
corner       last over 1 mA, 0.5 / 10 / 20 ohm / 20 mA (us)  worst (us)      at 8 us
===========  ==============================================  ==============  ==========
tt           1.460 / 1.312 / 0.212 / 0.223                   1.460           0.10 uA
ss_cold      2.275 / 0.179 / 0.177 / 0.189                   2.275           0.2 nA
ss_hot       1.746 / 1.068 / 0.208 / 0.223                   1.746           0.12 uA
ff_cold      1.148 / 1.115 / 0.194 / 0.201                   1.148           0.03 uA
ff_hot       0.952 / 0.908 / 0.764 / 0.264                   0.952           5.8 uA
ff_cold_wcs  2.275 / 2.246 / 2.232 / 0.398                   2.275           0.03 uA
limit                                                        5               50 uA
===========  ==============================================  ==============  ==========

The current at 8 us is the same in all four cases at each corner, M1's leakage. The earlier hold design of doc/notes/clamp-hold-refire.rst, run on the same bench as a scratch schematic at ff_hot, reads 8 us and 72.7 mA at 8 us through 10 ohm, so the rows would have caught it.

The old 300 um clamp read clamp_on 441 ns at tt, 355 ns at ff_hot and 737 ns at ff_cold_wcs on the same hold bench (scratch, extracted), because it let go with its 100 ns detector.

Whole IP
--------

With the new clamp, `signoff sim signoff/lerret.toml BENCH --corner CORNER` on the extracted cells gave:

===========  ==========  ===============  ==============  ============  ==============
corner       pad_peak_v  clamp_drive_v    function gain   off_peak_ma   ramp_drive_v
===========  ==========  ===============  ==============  ============  ==============
tt           3.082 V     0.700 V          19.43 dB        0.0051        0.096 V
ff_hot       2.970 V     0.628 V          18.66 dB        0.0173        0.074 V
ss_cold      3.154 V     0.773 V          20.15 dB        0.0047        0.128 V
===========  ==========  ===============  ==============  ============  ==============

Supply power at tt is 8.15 mW, and 8.45 mW at worst over the 16 mismatch samples. The function bench prints ramp_drive_v, the clamp's gate during the ramp, in place of a clamp current.

A scratch run of the 2 kV PS discharge into the whole extracted IP at tt (pad positive, VSS grounded, VDD floating, 600 ns) put VDD at 1.51 V peak and 0.80 V at 300 ns, against 4.56 V and 3.57 V with the old clamp. The pad still reached 16.0 V and M1's gate 12.6 V, which LT's series resistance and CB's coupling set, not the clamp. The run took 14 minutes of one core. The other discharge modes and corners were not run, nor the whole of signoff/lerret.toml.

For the charged-device model M3 later grew to 192 um, M4 to 6 um and R3 fell to about 41 kohm, and C3 of 1 pF couples M1's gate to VDD (doc/notes/clamp-cdm-coupling.rst).

M4 then grew to 18 um with the shorter trigger (doc/notes/clamp-ramp-hot-crossing.rst) and to 30 um, with C2 halved to about 0.5 pF and R2 doubled to about 3.4 Mohm, so that the hold also sets at slow, cold devices with bcs passives (doc/notes/clamp-hold-crossing.rst). The hold now ends about 1.0 us after a 100 mA step at ff_hot.
