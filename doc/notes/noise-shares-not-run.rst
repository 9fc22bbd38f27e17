Noise shares never run by the sign-off
======================================

The noise share of each device group was first a bench of its own (noise), and `signoff run signoff/lerret.toml` reported it as "not run, as no row uses them". A bench that no row reads is skipped, so the shares printed only in `signoff sim`.

Fix. The rf bench runs the one-point noise analysis after its band sweep and its post script prints the shares beside gain, NF and S11. The shares now print at every corner and mismatch sample of the whole sign-off (rf bench, `.ci/run` on commit aeba8d3, extracted).
