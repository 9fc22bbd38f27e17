unequal L-pad with a forward transconductance between 50 ohm ports
* PORTS
V1 port1 0 dc 0 ac 1
R1 port1 p1 50
V2 port2 0 dc 0 ac 0
R2 port2 p2 50

* NETWORK
Rseries p1 p2 25
Rshunt p2 0 100
Gforward 0 p2 p1 0 10m

.control
set wr_singlescale
set wr_vecnames
ac lin 5 2.40g 2.48g
wrdata port1_fed.txt v(p1) v(p2)
alter V1 ac = 0
alter V2 ac = 1
ac lin 5 2.40g 2.48g
wrdata port2_fed.txt v(p1) v(p2)
.endc
.end
