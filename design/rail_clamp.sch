v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC TRIGGER} 60 -20 0 0 0.3 0.3 {layer=4}
T {INVERTER} 260 -20 0 0 0.3 0.3 {layer=4}
T {CLAMP} 500 -20 0 0 0.3 0.3 {layer=4}
T {About 100 kohm with 1.0 pF. Longer
turns the clamp on in a 1 us supply
ramp with fast devices and wcs passives
at -40 C, shorter releases it inside a
100 ns zap at the fast hot corner.} 20 290 0 0 0.2 0.2 {}
T {Wide PMOS against a long NMOS puts
the trip near 0.65 VDD, so the clamp
holds longer while the trigger charges.} 260 290 0 0 0.2 0.2 {}
T {300 um sinks 90 mA with about 1 V
across it, leaving pad margin for the
inductor and diode drops.} 500 290 0 0 0.2 0.2 {}
N 100 70 100 40 {lab=VDD}
N 100 130 100 170 {lab=trigger}
N 100 230 100 260 {lab=VSS}
N 100 150 60 150 {lab=trigger}
N 300 50 300 20 {lab=VDD}
N 300 80 340 80 {lab=VDD}
N 340 80 340 20 {lab=VDD}
N 300 20 340 20 {lab=VDD}
N 260 80 220 80 {lab=trigger}
N 300 110 300 150 {lab=drive}
N 300 130 360 130 {lab=drive}
N 260 180 220 180 {lab=trigger}
N 300 210 300 240 {lab=VSS}
N 300 180 340 180 {lab=VSS}
N 340 180 340 240 {lab=VSS}
N 300 240 340 240 {lab=VSS}
N 540 100 540 70 {lab=VDD}
N 500 130 460 130 {lab=drive}
N 540 160 540 190 {lab=VSS}
N 540 130 580 130 {lab=VSS}
N 580 130 580 190 {lab=VSS}
N 540 190 580 190 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=R1
w=0.5e-6
l=6e-6
model=rhigh
body=VSS
spiceprefix=X
b=4
m=1
}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=C1
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 80 0 0 {name=M3
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 180 0 0 {name=M2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 130 0 0 {name=M1
l=0.13u
w=300u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 40 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 260 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 150 0 0 {name=l3 sig_type=std_logic lab=trigger}
C {lab_pin.sym} 300 20 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 80 0 0 {name=l5 sig_type=std_logic lab=trigger}
C {lab_pin.sym} 220 180 0 0 {name=l6 sig_type=std_logic lab=trigger}
C {lab_pin.sym} 300 240 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 130 0 1 {name=l8 sig_type=std_logic lab=drive}
C {lab_pin.sym} 540 70 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 130 0 0 {name=l10 sig_type=std_logic lab=drive}
C {lab_pin.sym} 540 190 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {iopin.sym} -60 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} -60 -30 0 0 {name=p2 lab=VSS}
