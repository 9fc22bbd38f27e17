v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p100 lab=IREF}
C {opin.sym} -500 -270 0 0 {name=p101 lab=NB}
C {opin.sym} -500 -240 0 0 {name=p102 lab=BIAS}
C {ipin.sym} -500 -210 0 0 {name=p103 lab=TRIM0}
C {ipin.sym} -500 -180 0 0 {name=p104 lab=TRIM1}
C {ipin.sym} -500 -150 0 0 {name=p105 lab=ENI}
C {iopin.sym} -500 -120 0 0 {name=p106 lab=VDD}
C {iopin.sym} -500 -90 0 0 {name=p107 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MENN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 -30 -180 -60 {lab=IREF}
C {lab_pin.sym} -180 -60 0 1 {name=p1 sig_type=std_logic lab=IREF}
N -180 30 -180 60 {lab=NB}
C {lab_pin.sym} -180 60 0 1 {name=p2 sig_type=std_logic lab=NB}
N -220 0 -260 0 {lab=ENI}
C {lab_pin.sym} -260 0 0 0 {name=p3 sig_type=std_logic lab=ENI}
N -180 0 -140 0 {lab=VSS}
C {lab_pin.sym} -140 0 0 1 {name=p4 sig_type=std_logic lab=VSS}
T {IREF switch, 0.16 V at 100 uA} -260 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MENP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=NB}
C {lab_pin.sym} 20 -60 0 1 {name=p5 sig_type=std_logic lab=NB}
N 20 30 20 60 {lab=IREF}
C {lab_pin.sym} 20 60 0 1 {name=p6 sig_type=std_logic lab=IREF}
N -20 0 -60 0 {lab=ENL}
C {lab_pin.sym} -60 0 0 0 {name=p7 sig_type=std_logic lab=ENL}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=p8 sig_type=std_logic lab=VDD}
T {PMOS half keeps IREF compliance at 1.08 V} -60 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MENLP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -130 220 -160 {lab=VDD}
C {lab_pin.sym} 220 -160 0 1 {name=p9 sig_type=std_logic lab=VDD}
N 220 -70 220 -40 {lab=ENL}
C {lab_pin.sym} 220 -40 0 1 {name=p10 sig_type=std_logic lab=ENL}
N 180 -100 140 -100 {lab=ENI}
C {lab_pin.sym} 140 -100 0 0 {name=p11 sig_type=std_logic lab=ENI}
N 220 -100 260 -100 {lab=VDD}
C {lab_pin.sym} 260 -100 0 1 {name=p12 sig_type=std_logic lab=VDD}
T {static inverter, minimum} 140 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MENLN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 70 220 40 {lab=ENL}
C {lab_pin.sym} 220 40 0 1 {name=p13 sig_type=std_logic lab=ENL}
N 220 130 220 160 {lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=p14 sig_type=std_logic lab=VSS}
N 180 100 140 100 {lab=ENI}
C {lab_pin.sym} 140 100 0 0 {name=p15 sig_type=std_logic lab=ENI}
N 220 100 260 100 {lab=VSS}
C {lab_pin.sym} 260 100 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=MREF1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 370 -180 340 {lab=NB}
C {lab_pin.sym} -180 340 0 1 {name=p17 sig_type=std_logic lab=NB}
N -180 430 -180 460 {lab=VSS}
C {lab_pin.sym} -180 460 0 1 {name=p18 sig_type=std_logic lab=VSS}
N -220 400 -260 400 {lab=NB}
C {lab_pin.sym} -260 400 0 0 {name=p19 sig_type=std_logic lab=NB}
N -180 400 -140 400 {lab=VSS}
C {lab_pin.sym} -140 400 0 1 {name=p20 sig_type=std_logic lab=VSS}
T {0.8 um units on the plain model, which shares every DC parameter with M1's RF card} -260 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MREF2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 370 20 340 {lab=NB}
C {lab_pin.sym} 20 340 0 1 {name=p21 sig_type=std_logic lab=NB}
N 20 430 20 460 {lab=VSS}
C {lab_pin.sym} 20 460 0 1 {name=p22 sig_type=std_logic lab=VSS}
N -20 400 -60 400 {lab=NB}
C {lab_pin.sym} -60 400 0 0 {name=p23 sig_type=std_logic lab=NB}
N 20 400 60 400 {lab=VSS}
C {lab_pin.sym} 60 400 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MREF3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 370 220 340 {lab=NB}
C {lab_pin.sym} 220 340 0 1 {name=p25 sig_type=std_logic lab=NB}
N 220 430 220 460 {lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=p26 sig_type=std_logic lab=VSS}
N 180 400 140 400 {lab=NB}
C {lab_pin.sym} 140 400 0 0 {name=p27 sig_type=std_logic lab=NB}
N 220 400 260 400 {lab=VSS}
C {lab_pin.sym} 260 400 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MREF4
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 370 420 340 {lab=NB}
C {lab_pin.sym} 420 340 0 1 {name=p29 sig_type=std_logic lab=NB}
N 420 430 420 460 {lab=VSS}
C {lab_pin.sym} 420 460 0 1 {name=p30 sig_type=std_logic lab=VSS}
N 380 400 340 400 {lab=NB}
C {lab_pin.sym} 340 400 0 0 {name=p31 sig_type=std_logic lab=NB}
N 420 400 460 400 {lab=VSS}
C {lab_pin.sym} 460 400 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MREF5
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 370 620 340 {lab=NB}
C {lab_pin.sym} 620 340 0 1 {name=p33 sig_type=std_logic lab=NB}
N 620 430 620 460 {lab=VSS}
C {lab_pin.sym} 620 460 0 1 {name=p34 sig_type=std_logic lab=VSS}
N 580 400 540 400 {lab=NB}
C {lab_pin.sym} 540 400 0 0 {name=p35 sig_type=std_logic lab=NB}
N 620 400 660 400 {lab=VSS}
C {lab_pin.sym} 660 400 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MREF6
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 370 820 340 {lab=NB}
C {lab_pin.sym} 820 340 0 1 {name=p37 sig_type=std_logic lab=NB}
N 820 430 820 460 {lab=VSS}
C {lab_pin.sym} 820 460 0 1 {name=p38 sig_type=std_logic lab=VSS}
N 780 400 740 400 {lab=NB}
C {lab_pin.sym} 740 400 0 0 {name=p39 sig_type=std_logic lab=NB}
N 820 400 860 400 {lab=VSS}
C {lab_pin.sym} 860 400 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MREF7
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 370 1020 340 {lab=NB}
C {lab_pin.sym} 1020 340 0 1 {name=p41 sig_type=std_logic lab=NB}
N 1020 430 1020 460 {lab=VSS}
C {lab_pin.sym} 1020 460 0 1 {name=p42 sig_type=std_logic lab=VSS}
N 980 400 940 400 {lab=GA}
C {lab_pin.sym} 940 400 0 0 {name=p43 sig_type=std_logic lab=GA}
N 1020 400 1060 400 {lab=VSS}
C {lab_pin.sym} 1060 400 0 1 {name=p44 sig_type=std_logic lab=VSS}
T {half unit, off at TRIM0 high, so every code step is half a unit} 940 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MREF8
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 370 1220 340 {lab=NB}
C {lab_pin.sym} 1220 340 0 1 {name=p45 sig_type=std_logic lab=NB}
N 1220 430 1220 460 {lab=VSS}
C {lab_pin.sym} 1220 460 0 1 {name=p46 sig_type=std_logic lab=VSS}
N 1180 400 1140 400 {lab=GB}
C {lab_pin.sym} 1140 400 0 0 {name=p47 sig_type=std_logic lab=GB}
N 1220 400 1260 400 {lab=VSS}
C {lab_pin.sym} 1260 400 0 1 {name=p48 sig_type=std_logic lab=VSS}
T {off at TRIM1 high} 1140 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MREF9
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 370 1420 340 {lab=NB}
C {lab_pin.sym} 1420 340 0 1 {name=p49 sig_type=std_logic lab=NB}
N 1420 430 1420 460 {lab=VSS}
C {lab_pin.sym} 1420 460 0 1 {name=p50 sig_type=std_logic lab=VSS}
N 1380 400 1340 400 {lab=NB}
C {lab_pin.sym} 1340 400 0 0 {name=p51 sig_type=std_logic lab=NB}
N 1420 400 1460 400 {lab=VSS}
C {lab_pin.sym} 1460 400 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 700 0 0 {name=MT0P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -180 670 -180 640 {lab=VDD}
C {lab_pin.sym} -180 640 0 1 {name=p53 sig_type=std_logic lab=VDD}
N -180 730 -180 760 {lab=T0B}
C {lab_pin.sym} -180 760 0 1 {name=p54 sig_type=std_logic lab=T0B}
N -220 700 -260 700 {lab=TRIM0}
C {lab_pin.sym} -260 700 0 0 {name=p55 sig_type=std_logic lab=TRIM0}
N -180 700 -140 700 {lab=VDD}
C {lab_pin.sym} -140 700 0 1 {name=p56 sig_type=std_logic lab=VDD}
T {static inverter, minimum} -260 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 900 0 0 {name=MT0N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 870 -180 840 {lab=T0B}
C {lab_pin.sym} -180 840 0 1 {name=p57 sig_type=std_logic lab=T0B}
N -180 930 -180 960 {lab=VSS}
C {lab_pin.sym} -180 960 0 1 {name=p58 sig_type=std_logic lab=VSS}
N -220 900 -260 900 {lab=TRIM0}
C {lab_pin.sym} -260 900 0 0 {name=p59 sig_type=std_logic lab=TRIM0}
N -180 900 -140 900 {lab=VSS}
C {lab_pin.sym} -140 900 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MG0N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 670 20 640 {lab=NB}
C {lab_pin.sym} 20 640 0 1 {name=p61 sig_type=std_logic lab=NB}
N 20 730 20 760 {lab=GA}
C {lab_pin.sym} 20 760 0 1 {name=p62 sig_type=std_logic lab=GA}
N -20 700 -60 700 {lab=T0B}
C {lab_pin.sym} -60 700 0 0 {name=p63 sig_type=std_logic lab=T0B}
N 20 700 60 700 {lab=VSS}
C {lab_pin.sym} 60 700 0 1 {name=p64 sig_type=std_logic lab=VSS}
T {minimum} -60 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MG0P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 670 220 640 {lab=GA}
C {lab_pin.sym} 220 640 0 1 {name=p65 sig_type=std_logic lab=GA}
N 220 730 220 760 {lab=NB}
C {lab_pin.sym} 220 760 0 1 {name=p66 sig_type=std_logic lab=NB}
N 180 700 140 700 {lab=TRIM0}
C {lab_pin.sym} 140 700 0 0 {name=p67 sig_type=std_logic lab=TRIM0}
N 220 700 260 700 {lab=VDD}
C {lab_pin.sym} 260 700 0 1 {name=p68 sig_type=std_logic lab=VDD}
T {gate only, no DC current} 140 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MG0D
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 670 420 640 {lab=GA}
C {lab_pin.sym} 420 640 0 1 {name=p69 sig_type=std_logic lab=GA}
N 420 730 420 760 {lab=VSS}
C {lab_pin.sym} 420 760 0 1 {name=p70 sig_type=std_logic lab=VSS}
N 380 700 340 700 {lab=TRIM0}
C {lab_pin.sym} 340 700 0 0 {name=p71 sig_type=std_logic lab=TRIM0}
N 420 700 460 700 {lab=VSS}
C {lab_pin.sym} 460 700 0 1 {name=p72 sig_type=std_logic lab=VSS}
T {holds the unit off} 340 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MT1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 670 820 640 {lab=VDD}
C {lab_pin.sym} 820 640 0 1 {name=p73 sig_type=std_logic lab=VDD}
N 820 730 820 760 {lab=T1B}
C {lab_pin.sym} 820 760 0 1 {name=p74 sig_type=std_logic lab=T1B}
N 780 700 740 700 {lab=TRIM1}
C {lab_pin.sym} 740 700 0 0 {name=p75 sig_type=std_logic lab=TRIM1}
N 820 700 860 700 {lab=VDD}
C {lab_pin.sym} 860 700 0 1 {name=p76 sig_type=std_logic lab=VDD}
T {static inverter, minimum} 740 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MT1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 870 820 840 {lab=T1B}
C {lab_pin.sym} 820 840 0 1 {name=p77 sig_type=std_logic lab=T1B}
N 820 930 820 960 {lab=VSS}
C {lab_pin.sym} 820 960 0 1 {name=p78 sig_type=std_logic lab=VSS}
N 780 900 740 900 {lab=TRIM1}
C {lab_pin.sym} 740 900 0 0 {name=p79 sig_type=std_logic lab=TRIM1}
N 820 900 860 900 {lab=VSS}
C {lab_pin.sym} 860 900 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MG1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 670 1020 640 {lab=NB}
C {lab_pin.sym} 1020 640 0 1 {name=p81 sig_type=std_logic lab=NB}
N 1020 730 1020 760 {lab=GB}
C {lab_pin.sym} 1020 760 0 1 {name=p82 sig_type=std_logic lab=GB}
N 980 700 940 700 {lab=T1B}
C {lab_pin.sym} 940 700 0 0 {name=p83 sig_type=std_logic lab=T1B}
N 1020 700 1060 700 {lab=VSS}
C {lab_pin.sym} 1060 700 0 1 {name=p84 sig_type=std_logic lab=VSS}
T {minimum} 940 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=MG1P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 670 1220 640 {lab=GB}
C {lab_pin.sym} 1220 640 0 1 {name=p85 sig_type=std_logic lab=GB}
N 1220 730 1220 760 {lab=NB}
C {lab_pin.sym} 1220 760 0 1 {name=p86 sig_type=std_logic lab=NB}
N 1180 700 1140 700 {lab=TRIM1}
C {lab_pin.sym} 1140 700 0 0 {name=p87 sig_type=std_logic lab=TRIM1}
N 1220 700 1260 700 {lab=VDD}
C {lab_pin.sym} 1260 700 0 1 {name=p88 sig_type=std_logic lab=VDD}
T {gate only, no DC current} 1140 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MG1D
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 670 1420 640 {lab=GB}
C {lab_pin.sym} 1420 640 0 1 {name=p89 sig_type=std_logic lab=GB}
N 1420 730 1420 760 {lab=VSS}
C {lab_pin.sym} 1420 760 0 1 {name=p90 sig_type=std_logic lab=VSS}
N 1380 700 1340 700 {lab=TRIM1}
C {lab_pin.sym} 1340 700 0 0 {name=p91 sig_type=std_logic lab=TRIM1}
N 1420 700 1460 700 {lab=VSS}
C {lab_pin.sym} 1460 700 0 1 {name=p92 sig_type=std_logic lab=VSS}
T {holds the unit off} 1340 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CNB
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
N 600 -30 600 -60 {lab=NB}
C {lab_pin.sym} 600 -60 0 1 {name=p93 sig_type=std_logic lab=NB}
N 600 30 600 60 {lab=VSS}
C {lab_pin.sym} 600 60 0 1 {name=p94 sig_type=std_logic lab=VSS}
T {1.9 pF, NB decoupling} 540 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RB
w=0.5e-6
l=6.0e-6
model=rhigh
body=VSS
b=0
m=1
spiceprefix=X
}
N 800 -30 800 -60 {lab=NB}
C {lab_pin.sym} 800 -60 0 1 {name=p95 sig_type=std_logic lab=NB}
N 800 30 800 60 {lab=BIAS}
C {lab_pin.sym} 800 60 0 1 {name=p96 sig_type=std_logic lab=BIAS}
T {20 kohm keeps its noise under 1 % of the output's, gate settles in about 0.5 us} 740 75 0 0 0.2 0.2 {}
