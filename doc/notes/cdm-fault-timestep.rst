Planted CDM fault stopped by the time step
==========================================

After the rail clamp's M4 grew to 30 um and C2 shrank to 0.5 pF (doc/notes/clamp-hold-crossing.rst), `.ci/run` on a clean clone of commit 3a78a69 failed one planted fault. With the CDM pair left out of the tank top (tests/faults/cdm_pair_left_out.patch), cdm_pos at ss_cold stopped at 0.41 ns of its 10 ns: "Timestep too small", with the step cut to 1.25e-24 s at the die's source. signoff then read the cdm_mim_pos row as an error, not a fail, although the four other corners put 82 to 90 V across a tank capacitor against 15 V.

Cause. The CDM decks allowed 200 Newton iterations a time point (itl4), and at each miss ngspice cuts the step. With the pair gone, the pad's ESD diodes run far past IMAX at that corner, and the iterations ran out on every shorter step. The same deck finished with 1000 iterations, with abstol at 1e-8, with trtol at 1 or with a 0.5 ps largest step (scratch copies of the faulted run, ss_cold); reltol at 1e-4 stopped it the same way. The faulted deck had finished at every corner before the clamp's change (CI on commit f25f101).

Fix. benches/tank/cdm_esd.inc and benches/wide/cdm_esd.inc allow 1000 iterations. No tolerance changed. In the faulted run at ss_cold the largest MIM then reads 83.7 V and M1's gate to source 8.20 V, the same as the stopped run's partial figures. `make cdm` with the change (scratch, before its commit) changed one printed figure of doc/cdm.rst by 0.01 mA/um.
