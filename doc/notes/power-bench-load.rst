Load current counted as the IP's off current
============================================

The first power run at tt (`signoff sim signoff/lerret.toml power --corner tt`, schematic) showed 600 uA with EN low.

Cause. OUT sits at VDD through Ld, so the next stage's 2 kohm drew 0.6 mA of DC from the supply. A 1 uF coupling capacitor then recharged through the 2 kohm for milliseconds and still showed 41 uA.

Fix. In the power bench the 2 kohm is coupled through 10 pF (a 20 ns time constant) and the 200 fF stays on OUT. The DC current of the next stage's input belongs to that stage. With the load DC-coupled, a scratch run of the same bench read about 6.6 mW, still under the specification's 10 mW. The committed bench in `signoff run signoff/lerret.toml` reads 5.96 mW and 0.03 uA off at tt on the schematic.
