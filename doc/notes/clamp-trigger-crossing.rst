Rail clamp on during power-up at a crossing
===========================================

At the crossing of fast devices, 1.32 V and -40 C with wcs passives, the rail clamp turned on during the function bench's 1 us supply ramp and drew 151 mA (`make crossings` on the schematic, function bench, off_peak_ma). None of the five locked corners pairs fast devices with the slow RC trigger, so the rows did not show it.

Cause. The trigger's RC (about 250 kohm with 1.0 pF at tt) is longest with wcs rhigh and cap_cmim at -40 C. During the ramp the trigger then lags VDD by more than the threshold of the fast inverter PMOS, which turns the clamp on.

Fix. R1 keeps its five segments but each is 6 um instead of 15 um, so the trigger is about 100 kohm. In scratch runs of the clamp alone on the schematic, the ramp current at that crossing fell to 0.003 mA, and with 100 mA stepped into an unpowered VDD the clamp at ff_hot held VDD under 2 V for 247 ns, against the 100 ns pulse of the zap (a 10 mA ramp current remains with segments of 9 um, so the margin is about 1.5 in R). We keep the case as a row of signoff/rail_clamp.toml. It adds the crossing as a corner of that configuration and holds the clamp current during a 1 us ramp under 0.05 mA at every corner, on the extracted layout.
