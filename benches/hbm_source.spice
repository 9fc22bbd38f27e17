* Human-body-model source: C charged to the test voltage, discharged through R and L into the pin.
* CPIN is the tester's capacitance across the pin and its return.
.subckt hbm_source pin ret volts=2000 c=100p r=1.5k l=7.5u cpin=1p
Cbody charge ret {c} ic={volts}
Rbody charge mid {r}
Lbody mid pin {l}
Cpin pin ret {cpin}
.ends hbm_source
