lerret-wide noise shares, a small stand-in for a bench run
Vrf emf 0 dc 0 ac 1
Rsource emf rfin 50
Vsupply vsup 0 1.2
Rsupply vsup vdd 0.5
Xdut rfin out vdd 0 lerret_wide
.subckt ind_q10 a b l=1n
Lser a mid {l}
Rser mid b {2*3.14159265*2.45e9*l/10}
.ends ind_q10
.subckt lerret_wide RFIN OUT VDD VSS
Xesd RFIN RFI VDD VSS esd_dist
Xclamp VDD VSS rail_clamp
Xcore RFI LGA GATE SRC OUT VDD VSS lna_core
Xlg LGA GATE ind_q10 l=5.0n
Xls SRC VSS ind_q10 l=1.0n
Xld VDD OUT ind_q10 l=12n
Xbias NB GATE VDD VSS bias_mirror
.ends lerret_wide
.control
noise v(out) Vrf lin 1 2.45g 2.45g 1
.endc
.end
