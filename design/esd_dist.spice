* Distributed ESD network: an artificial 50 ohm line of esd_section shunts and small Q=10 inductors
.include ind_q10.spice
.include ../build/netlist/esd_section.spice

.subckt esd_dist PAD RFI VDD VSS
* HALF SECTION ON THE PAD
Xs0 PAD VSS VDD VDD VSS esd_section

Xl1 PAD N1 ind_q10 l=0.62n
Xs1a N1 VSS VDD VDD VSS esd_section
Xs1b N1 VSS VDD VDD VSS esd_section

Xl2 N1 N2 ind_q10 l=0.62n
Xs2a N2 VSS VDD VDD VSS esd_section
Xs2b N2 VSS VDD VDD VSS esd_section

Xl3 N2 N3 ind_q10 l=0.62n
Xs3a N3 VSS VDD VDD VSS esd_section
Xs3b N3 VSS VDD VDD VSS esd_section

* HALF SECTION AT THE LNA
Xl4 N3 RFI ind_q10 l=0.62n
Xs4 RFI VSS VDD VDD VSS esd_section
.ends esd_dist
