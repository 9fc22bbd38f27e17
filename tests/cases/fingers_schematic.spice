.subckt amp IN OUT VDD VSS
XM1 OUT IN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 m=1 rfmode=1
XC1 IN VSS cap_cmim w=10u l=10u m=1
.ends
