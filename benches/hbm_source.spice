* Human-body-model source: C charged to the test voltage, discharged through R and L into the pin.
* CPIN is the tester's capacitance across the pin and its return.

* A tester may deliver anywhere in the standard's 1.20 to 1.48 A window for 2 kV, so every 2 kV deck charges
* the network to hbm_volts, which gives 1.48 A into a short.
.param hbm_volts = 2425

.subckt hbm_source pin ret volts=2000 c=100p r=1.5k l=7.5u cpin=1p
Cbody charge ret {c} ic={volts}
Rbody charge mid {r}
Lbody mid pin {l}
Cpin pin ret {cpin}
.ends hbm_source
