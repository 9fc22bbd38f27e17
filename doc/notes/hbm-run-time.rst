Slow 2 kV runs at reltol 1e-4
=============================

The first ``make hbm`` with the 1500 um clamp ran most modes and corners in about 10 s, but hbm_nd at ss_cold took 979 s, and hbm_ps and hbm_rail at ss_cold and hbm_pd at ss_hot were stopped by signoff after 20 minutes. Every cell was extracted in these runs.

Cause. With the project's ``reltol=1e-4`` (set in [spice] for the RF, noise and two-tone benches) the solver held the time step near 0.1 ps from the first picosecond at those corners. A 0.3 ns piece of hbm_rail at ss_cold took 3382 points. The same piece took 132 to 135 points with reltol at 1e-3, with the tt models at -40 C, or with the ss models at 27 C, and 974 points with method=trap. No node rang; the steps were short everywhere.

Fix. benches/hbm_figures.inc sets ``.option reltol=1e-3``, ngspice's default, for the 2 kV decks only, after signoff's own option line. Where both settings finished, the figures agree to the printed digits:

========  ======================  ======================  ======================
run       M1 gate-source          VDD-VSS                 pad
========  ======================  ======================  ======================
PS, tt    2.408 / 2.41 V          1.506 / 1.51 V          16.05 / 16.06 V
ND, tt    2.009 / 2.01 V          1.519 / 1.52 V          16.36 / 16.37 V
ND, ss_c  2.173 / 2.17 V          1.616 / 1.62 V          16.11 / 16.11 V
========  ======================  ======================  ======================

The first figure of each pair is at 1e-4 (``signoff sim`` and the stopped ``make hbm``), the second at 1e-3 (doc/hbm.rst). Every 2 kV run now takes 7 to 15 s.
