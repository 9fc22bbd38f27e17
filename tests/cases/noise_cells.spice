* lna_core as an extraction would give it: renumbered devices, one finger each, some with drain and source swapped
.subckt lna_core RFI LGA GATE SRC OUT VDD VSS
X0 a_120_40# GATE SRC VSS sg13_lv_nmos w=16u l=0.13u ng=1 m=1 rfmode=1
X1 SRC GATE a_120_40# VSS sg13_lv_nmos w=16u l=0.13u ng=1 m=1 rfmode=1
X2 OUT CAS a_120_40# VSS sg13_lv_nmos w=16u l=0.13u ng=1 m=1 rfmode=1
X3 a_120_40# CAS OUT VSS sg13_lv_nmos w=16u l=0.13u ng=1 m=1 rfmode=1
X4 OUT VDD VSS rppd w=2e-6 l=0.9e-6 m=1 b=0
X5 RFI VSS VSS rhigh w=0.5e-6 l=6.6e-6 m=1 b=0
X6 RFI LGA cap_cmim w=57u l=57u m=1
C0 GATE VSS 1.2f
.ends lna_core

.subckt esd_lcd PAD VDD VSS
Xlt1 PAD AP ind_q10 l=6.3n
Xlt2 PAD KN ind_q10 l=6.3n
Xdiodes AP KN VSS VDD VDD VSS esd_diodes
.ends esd_lcd

.subckt esd_diodes AP KN GN GP VDD VSS
XDN1 KN GN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=4
XDP1 AP GP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 m=4
.ends esd_diodes

.subckt bias_mirror NB BIAS VDD VSS
XMREF1 NB NB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRB NB BIAS VSS rhigh w=0.5e-6 l=3.0e-6 m=1 b=0
.ends bias_mirror

.subckt rail_clamp VDD VSS
XM1 VDD drive VSS VSS sg13_lv_nmos w=300u l=0.13u ng=30 m=1
.ends rail_clamp
