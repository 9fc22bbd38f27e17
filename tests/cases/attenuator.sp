matched 6 dB T-pad between 50 ohm ports
* PORTS
V1 port1 0 dc 0 ac 1
R1 port1 p1 50 dtemp=-68.15
V2 port2 0 dc 0 ac 0
R2 port2 p2 50 noisy=0

* PAD
Rseries1 p1 mid {50/3} dtemp=-68.15
Rshunt mid 0 {200/3} dtemp=-68.15
Rseries2 mid p2 {50/3} dtemp=-68.15

* ngspice-45 puts the noise of a resistor given temp= at temp plus tnom (317 K
* for temp=16.85), so the resistors get dtemp instead: 85 C - 68.15 K = 290 K.
.temp 85

.control
set wr_singlescale
set wr_vecnames
ac lin 9 2.40g 2.48g
wrdata port1_fed.txt v(p1) v(p2)
alter V1 ac = 0
alter V2 ac = 1
ac lin 9 2.40g 2.48g
wrdata port2_fed.txt v(p1) v(p2)
alter V1 ac = 1
alter V2 ac = 0
noise v(p2) V1 lin 9 2.40g 2.48g
* noise plots are numbered after the AC plots, so the spectrum is reached by position
setplot previous
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
