v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TANK CAPACITORS} 160 -40 0 0 0.3 0.3 {layer=4}
T {Each tank capacitor is two 31.8 um
halves in series, 1.52 pF each and
763 fF together: with the 6.3 nH
inductor the tank sits at 2.30 GHz,
under the band, so it stays capacitive
at the 0.9x cap_cmim corner. One MIM
alone would carry LT's whole drop
under a 2 kV discharge, 14 V, close
to its 15 V minimum breakdown.} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=CT1A
model=cap_cmim
w=31.8e-6
l=31.8e-6
m=1
spiceprefix=X}
N 200 70 200 40 {lab=PAD}
C {lab_pin.sym} 200 40 0 0 {name=l_CT1A_top sig_type=std_logic lab=PAD}
N 200 130 200 160 {lab=CTM1}
C {lab_pin.sym} 200 160 0 0 {name=l_CT1A_bottom sig_type=std_logic lab=CTM1}
C {sg13g2_pr/cap_cmim.sym} 200 260 0 0 {name=CT1B
model=cap_cmim
w=31.8e-6
l=31.8e-6
m=1
spiceprefix=X}
N 200 230 200 200 {lab=CTM1}
C {lab_pin.sym} 200 200 0 0 {name=l_CT1B_top sig_type=std_logic lab=CTM1}
N 200 290 200 320 {lab=AP}
C {lab_pin.sym} 200 320 0 0 {name=l_CT1B_bottom sig_type=std_logic lab=AP}
C {sg13g2_pr/rhigh.sym} 300 100 0 0 {name=RCT1
w=0.5e-6
l=10e-6
model=rhigh
body=VSS
b=4
m=1
spiceprefix=X
}
N 300 70 300 40 {lab=PAD}
C {lab_pin.sym} 300 40 0 0 {name=l_RCT1_top sig_type=std_logic lab=PAD}
N 300 130 300 160 {lab=CTM1}
C {lab_pin.sym} 300 160 0 0 {name=l_RCT1_bottom sig_type=std_logic lab=CTM1}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CT2A
model=cap_cmim
w=31.8e-6
l=31.8e-6
m=1
spiceprefix=X}
N 400 70 400 40 {lab=PAD}
C {lab_pin.sym} 400 40 0 0 {name=l_CT2A_top sig_type=std_logic lab=PAD}
N 400 130 400 160 {lab=CTM2}
C {lab_pin.sym} 400 160 0 0 {name=l_CT2A_bottom sig_type=std_logic lab=CTM2}
C {sg13g2_pr/cap_cmim.sym} 400 260 0 0 {name=CT2B
model=cap_cmim
w=31.8e-6
l=31.8e-6
m=1
spiceprefix=X}
N 400 230 400 200 {lab=CTM2}
C {lab_pin.sym} 400 200 0 0 {name=l_CT2B_top sig_type=std_logic lab=CTM2}
N 400 290 400 320 {lab=KN}
C {lab_pin.sym} 400 320 0 0 {name=l_CT2B_bottom sig_type=std_logic lab=KN}
C {sg13g2_pr/rhigh.sym} 500 100 0 0 {name=RCT2
w=0.5e-6
l=10e-6
model=rhigh
body=VSS
b=4
m=1
spiceprefix=X
}
N 500 70 500 40 {lab=PAD}
C {lab_pin.sym} 500 40 0 0 {name=l_RCT2_top sig_type=std_logic lab=PAD}
N 500 130 500 160 {lab=CTM2}
C {lab_pin.sym} 500 160 0 0 {name=l_RCT2_bottom sig_type=std_logic lab=CTM2}
T {150 kohm, DC for the middle node} 240 330 0 0 0.2 0.2 {}
C {iopin.sym} -60 -60 0 0 {name=p1 lab=PAD}
C {iopin.sym} -60 -30 0 0 {name=p2 lab=AP}
C {iopin.sym} -60 0 0 0 {name=p3 lab=KN}
C {iopin.sym} -60 30 0 0 {name=p4 lab=VSS}
