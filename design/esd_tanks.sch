v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TANK CAPACITORS} 160 -40 0 0 0.3 0.3 {layer=4}
T {22.5 x 22.5 um, 763 fF: with the 6.3 nH
inductor the tank sits at 2.30 GHz, under
the band, so it stays capacitive at the
0.9x cap_cmim corner.} 160 180 0 0 0.2 0.2 {}
N 200 70 200 40 {lab=PAD}
N 200 130 200 160 {lab=AP}
N 400 70 400 40 {lab=PAD}
N 400 130 400 160 {lab=KN}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=CT1
model=cap_cmim
w=22.5e-6
l=22.5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CT2
model=cap_cmim
w=22.5e-6
l=22.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 40 0 0 {name=l1 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 200 160 0 0 {name=l2 sig_type=std_logic lab=AP}
C {lab_pin.sym} 400 40 0 0 {name=l3 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 400 160 0 0 {name=l4 sig_type=std_logic lab=KN}
C {iopin.sym} -60 -60 0 0 {name=p1 lab=PAD}
C {iopin.sym} -60 -30 0 0 {name=p2 lab=AP}
C {iopin.sym} -60 0 0 0 {name=p3 lab=KN}
