lna_core voltage gain at 2.45 GHz from a 50 ohm source, block alone
.include ../design/ind_q10.spice

* SUPPLY
Vsupply vsup 0 {vdd}
Rsupply vsup vdd 0.5

* GATE BIAS
* eight replica units from the 100 uA reference and an RB-sized rhigh stand in for bias_mirror at code 01
Iref 0 nb 100u
Riref nb 0 1meg
Xreplica nb nb 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
Xrb nb gate 0 rhigh w=0.5e-6 l=6.0e-6 m=1 b=0

* RF SOURCE AND LOAD
Vrf rf_emf 0 dc 0 ac 1
Rsource rf_emf rfi 50
Cload out 0 200f
Rload out 0 2k

Xcore rfi lga gate src out vdd vdd 0 lna_core
Xlg lga gate ind_q10 l=7.0n
Xls src 0 ind_q10 l=0.6n
Xld vdd out ind_q10 l=12n

.control
op
let core_supply_ma = -i(vsupply) * 1000
print core_supply_ma

* gain against the source's available voltage, half the EMF
ac lin 1 2.45g 2.45g
let core_gain_db = db(mag(v(out)) / 0.5)
print core_gain_db
.endc
.end
