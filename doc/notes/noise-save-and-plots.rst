Noise vectors missing from the rf and esd decks
===============================================

Two faults left the .noise output empty or unreadable.

- A ``save v(rfin) v(out)`` line ahead of the analyses stopped ngspice from keeping the noise vectors, so rf_noise.txt had no inoise_spectrum. The rf deck saves nothing, because it is a small-signal run.
- ``setplot noise1`` picked the wrong plot once two AC runs came first, because ngspice then numbered the noise plots noise2 and noise3. Every deck now calls ``setplot previous`` straight after ``noise``, which reaches the spectral density plot whatever its number.

The post scripts fail with a clear message when a vector is missing, which is how both were found.
