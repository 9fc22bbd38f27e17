* amp, extracted by Magic
.subckt amp IN OUT VDD VSS
X0 out IN VSS VSS sg13_lv_nmos ad=2p pd=12u as=3p ps=14u w=10u l=0.13u pre_layout=0 rfmode=1
X1 VSS IN out VSS sg13_lv_nmos ad=5p pd=20u as=1p ps=8u w=10u l=0.13u pre_layout=0 rfmode=1
X2 IN VSS cap_cmim l=10u w=10u
Cw0 IN out 1.5e-15
.ends amp
