v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p100 lab=EN}
C {opin.sym} -500 -270 0 0 {name=p101 lab=ENI}
C {opin.sym} -500 -240 0 0 {name=p102 lab=ENB}
C {iopin.sym} -500 -210 0 0 {name=p103 lab=NB}
C {iopin.sym} -500 -180 0 0 {name=p104 lab=IREF}
C {iopin.sym} -500 -150 0 0 {name=p105 lab=VDD}
C {iopin.sym} -500 -120 0 0 {name=p106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MI1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -180 -130 -180 -160 {lab=VDD}
C {lab_pin.sym} -180 -160 0 1 {name=p1 sig_type=std_logic lab=VDD}
N -180 -70 -180 -40 {lab=ENB}
C {lab_pin.sym} -180 -40 0 1 {name=p2 sig_type=std_logic lab=ENB}
N -220 -100 -260 -100 {lab=EN}
C {lab_pin.sym} -260 -100 0 0 {name=p3 sig_type=std_logic lab=EN}
N -180 -100 -140 -100 {lab=VDD}
C {lab_pin.sym} -140 -100 0 1 {name=p4 sig_type=std_logic lab=VDD}
T {static inverter, minimum} -260 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MI1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 70 -180 40 {lab=ENB}
C {lab_pin.sym} -180 40 0 1 {name=p5 sig_type=std_logic lab=ENB}
N -180 130 -180 160 {lab=VSS}
C {lab_pin.sym} -180 160 0 1 {name=p6 sig_type=std_logic lab=VSS}
N -220 100 -260 100 {lab=EN}
C {lab_pin.sym} -260 100 0 0 {name=p7 sig_type=std_logic lab=EN}
N -180 100 -140 100 {lab=VSS}
C {lab_pin.sym} -140 100 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MI2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 -130 120 -160 {lab=VDD}
C {lab_pin.sym} 120 -160 0 1 {name=p9 sig_type=std_logic lab=VDD}
N 120 -70 120 -40 {lab=ENI}
C {lab_pin.sym} 120 -40 0 1 {name=p10 sig_type=std_logic lab=ENI}
N 80 -100 40 -100 {lab=ENB}
C {lab_pin.sym} 40 -100 0 0 {name=p11 sig_type=std_logic lab=ENB}
N 120 -100 160 -100 {lab=VDD}
C {lab_pin.sym} 160 -100 0 1 {name=p12 sig_type=std_logic lab=VDD}
T {static inverter, minimum} 40 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MI2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 70 120 40 {lab=ENI}
C {lab_pin.sym} 120 40 0 1 {name=p13 sig_type=std_logic lab=ENI}
N 120 130 120 160 {lab=VSS}
C {lab_pin.sym} 120 160 0 1 {name=p14 sig_type=std_logic lab=VSS}
N 80 100 40 100 {lab=ENB}
C {lab_pin.sym} 40 100 0 0 {name=p15 sig_type=std_logic lab=ENB}
N 120 100 160 100 {lab=VSS}
C {lab_pin.sym} 160 100 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MPD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 70 420 40 {lab=NB}
C {lab_pin.sym} 420 40 0 1 {name=p17 sig_type=std_logic lab=NB}
N 420 130 420 160 {lab=VSS}
C {lab_pin.sym} 420 160 0 1 {name=p18 sig_type=std_logic lab=VSS}
N 380 100 340 100 {lab=ENB}
C {lab_pin.sym} 340 100 0 0 {name=p19 sig_type=std_logic lab=ENB}
N 420 100 460 100 {lab=VSS}
C {lab_pin.sym} 460 100 0 1 {name=p20 sig_type=std_logic lab=VSS}
T {NB and the gate to 0 V, discharges CNB in ns} 340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MDUMP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 70 720 40 {lab=IREF}
C {lab_pin.sym} 720 40 0 1 {name=p21 sig_type=std_logic lab=IREF}
N 720 130 720 160 {lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=p22 sig_type=std_logic lab=VSS}
N 680 100 640 100 {lab=ENB}
C {lab_pin.sym} 640 100 0 0 {name=p23 sig_type=std_logic lab=ENB}
N 720 100 760 100 {lab=VSS}
C {lab_pin.sym} 760 100 0 1 {name=p24 sig_type=std_logic lab=VSS}
T {1 um, IREF pin under 0.13 V when off at every corner (0.5 um reached 0.82 V at ss_hot)} 640 175 0 0 0.2 0.2 {}
