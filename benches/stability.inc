* SUPPLY AND BIAS
Vsupply vsup 0 {vdd}
Rsupply vsup vdd 0.5
Iref 0 iref 100u
Riref iref 0 1meg
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vtrim0 trim0_drive 0 {vdd}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1 0 1k

* PORTS
V1 port1 0 dc 0 ac 1
R1 port1 rfin 50
V2 port2 0 dc 0 ac 0
R2 port2 out_port 50
* the output port is AC coupled, because OUT sits near VDD
Cblock out_port out 1u

* NEXT STAGE
Cload out 0 200f
Rload out 0 2k

.control
save v(rfin) v(out_port)
set wr_singlescale
set wr_vecnames
ac dec 40 0.1g 10g
wrdata port1_fed.txt v(rfin) v(out_port)
alter V1 ac = 0
alter V2 ac = 1
ac dec 40 0.1g 10g
wrdata port2_fed.txt v(rfin) v(out_port)
.endc
