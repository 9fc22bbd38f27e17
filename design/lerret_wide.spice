* lerret-wide top level: the distributed ESD line in place of the LCD tanks
.include ind_q10.spice
.include esd_dist.spice
.include ../build/netlist/rail_clamp.spice
.include ../build/netlist/lna_core.spice
.include ../build/netlist/bias_mirror.spice
.include ../build/netlist/enable_ctl.spice
.include ../build/netlist/gate_diodes.spice

.subckt lerret_wide RFIN OUT VDD VSS EN TRIM1 TRIM0 IREF
* 80 um TopMetal2 pad, estimated; the kit's bondpad model is empty
Cpad RFIN VSS 40f

Xesd RFIN RFI VDD VSS esd_dist
Xclamp VDD VSS rail_clamp

Xcore RFI LGA GATE SRC OUT ENI VDD VSS lna_core
Xlg LGA GATE ind_q10 l=7.0n
Xls SRC VSS ind_q10 l=0.6n
Xgate GATE VDD VSS gate_diodes
Xld VDD OUT ind_q10 l=12n

Xbias IREF NB GATE TRIM0 TRIM1 ENI VDD VSS bias_mirror
Xenable EN ENI ENB NB IREF VDD VSS enable_ctl
.ends lerret_wide
