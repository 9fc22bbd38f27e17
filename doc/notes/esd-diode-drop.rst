ESD diode drop at 90 mA
=======================

A single two-finger device for each diode dropped 1.39 V at the zap's 90 mA (a scratch DC sweep of esd_diodes at tt on the schematic), which used up most of the pad peak budget.

Cause. The kit's junction model turns linear above about 1.5 mA for each device instance, so one instance carrying the whole current has a large series term.

Fix. Each diode is four instances (m=4 on the kit device) with the same total drain area, which drops 0.99 V in the same sweep. The zap bench in `signoff run signoff/lerret.toml` now gives pad_peak_v = 3.25 V at tt on the schematic against the specification's 4.5 V. Note that the per-instance limit is a property of the model, so the drawn diode must keep at least four separate devices. The layout draws each device as two facing single-finger devices around its painted drain, so the extraction of esd_diodes holds eight devices of 5 um for each diode.
