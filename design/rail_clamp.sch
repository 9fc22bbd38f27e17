v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DETECTOR} 60 -20 0 0 0.3 0.3 {layer=4}
T {TIMER} 440 -20 0 0 0.3 0.3 {layer=4}
T {RELEASE} 620 -20 0 0 0.3 0.3 {layer=4}
T {HOLD} 820 -20 0 0 0.3 0.3 {layer=4}
T {CLAMP} 1160 -20 0 0 0.3 0.3 {layer=4}
T {About 41 kohm with 1.0 pF. In a 1 us
supply ramp the trigger lags VDD by
0.07 V with wcs passives. A longer RC
lets the 192 um M3 conduct in weak
inversion at fast, hot devices and
turns the clamp on. M3 is 192 um, so
that M1's gate follows a CDM edge. M4
is 30 um so that it sets HOLD past M8
within the short trigger with VDD near
0.85 V, at ss, -40 C and bcs, and
under a slower or weaker discharge.} 20 440 0 0 0.2 0.2 {}
T {R2 (about 3.4 Mohm) discharges C2
(0.5 pF) from VDD once the detector
has recovered. The small C2 lets M4
lift HOLD near VDD within the short
pulse. The hold ends about 1.0 us
after a 100 mA step at ff_hot, where
rhigh is lowest, and the clamp lets
go of a 10 ns power-up edge within
2.5 us at every corner.} 420 440 0 0 0.2 0.2 {}
T {M6 is the stronger half, so the trip
is low and the hold long. M8 pulls
HOLD back to VSS once RELEASE rises,
so that the detector's small current
while VDD rises afterwards cannot set
the hold again. It is long so that M4
overcomes it at the start of a zap.} 620 440 0 0 0.2 0.2 {}
T {M7 keeps M1's gate at VDD while HOLD
is up. M2 is long, so that M1 lets go
slowly and VDD rises without firing
the detector again. R3 (about 25 kohm)
holds the gate in a 1 us ramp against
C3, M1's gate-drain capacitance and M3's
weak current. At ff, 85 C and wcs the
gate still reaches 0.05 V, and 1500 um
then draws 0.013 mA more than at 0 V.} 820 440 0 0 0.2 0.2 {}
T {The gate drive in a zap is VDD itself.
1500 um carries 1.18 A at 1.5 V gate and
drain at tt and 1.43 A at 2 V at ss_hot,
so a 2 kV discharge (1.22 A) holds VDD
under 2 V. The shortest channel leaks
least here: 5.6 uA at l 0.13, 17 uA at
l 0.2 (1.32 V, ff_hot).} 1120 440 0 0 0.2 0.2 {}
N 100 70 100 50 {lab=VDD}
N 100 130 100 150 {lab=trigger}
N 100 190 100 170 {lab=trigger}
N 100 250 100 270 {lab=VSS}
N 260 100 240 100 {lab=trigger}
N 300 100 320 100 {lab=VDD}
N 300 70 300 50 {lab=VDD}
N 300 130 300 150 {lab=drive}
N 260 220 240 220 {lab=trigger}
N 300 220 320 220 {lab=VDD}
N 300 190 300 170 {lab=VDD}
N 300 250 300 270 {lab=hold}
N 480 70 480 50 {lab=hold}
N 480 130 480 150 {lab=VSS}
N 480 190 480 170 {lab=hold}
N 480 250 480 270 {lab=VSS}
N 640 100 620 100 {lab=hold}
N 680 100 700 100 {lab=VDD}
N 680 70 680 50 {lab=VDD}
N 680 130 680 150 {lab=release}
N 640 220 620 220 {lab=hold}
N 680 220 700 220 {lab=VSS}
N 680 190 680 170 {lab=release}
N 680 250 680 270 {lab=VSS}
N 640 340 620 340 {lab=release}
N 680 340 700 340 {lab=VSS}
N 680 310 680 290 {lab=hold}
N 680 370 680 390 {lab=VSS}
N 840 100 820 100 {lab=release}
N 880 100 900 100 {lab=VDD}
N 880 70 880 50 {lab=VDD}
N 880 130 880 150 {lab=drive}
N 840 220 820 220 {lab=release}
N 880 220 900 220 {lab=VSS}
N 880 190 880 170 {lab=drive}
N 880 250 880 270 {lab=VSS}
N 1040 130 1040 110 {lab=drive}
N 1040 190 1040 210 {lab=VSS}
N 1180 160 1160 160 {lab=drive}
N 1220 160 1240 160 {lab=VSS}
N 1220 130 1220 110 {lab=VDD}
N 1220 190 1220 210 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=R1
w=0.5e-6
l=2e-6
model=rhigh
body=VSS
spiceprefix=X
b=4
m=1
}
C {sg13g2_pr/cap_cmim.sym} 100 220 0 0 {name=C1
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 100 0 0 {name=M3
l=0.13u
w=192u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 220 0 0 {name=M4
l=0.13u
w=30u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 480 100 0 0 {name=R2
w=0.5e-6
l=40e-6
model=rhigh
body=VSS
spiceprefix=X
b=24
m=1
}
C {sg13g2_pr/cap_cmim.sym} 480 220 0 0 {name=C2
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 100 0 0 {name=M5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 220 0 0 {name=M6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 340 0 0 {name=M8
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 100 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 220 0 0 {name=M2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 1040 160 0 0 {name=R3
w=0.5e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=4
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=M1
l=0.13u
w=1500u
ng=150
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 50 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 150 0 0 {name=l2 sig_type=std_logic lab=trigger}
C {lab_pin.sym} 100 170 0 0 {name=l3 sig_type=std_logic lab=trigger}
C {lab_pin.sym} 100 270 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 100 0 0 {name=l5 sig_type=std_logic lab=trigger}
C {lab_pin.sym} 320 100 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 50 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 150 0 0 {name=l8 sig_type=std_logic lab=drive}
C {lab_pin.sym} 240 220 0 0 {name=l9 sig_type=std_logic lab=trigger}
C {lab_pin.sym} 320 220 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 170 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 270 0 0 {name=l12 sig_type=std_logic lab=hold}
C {lab_pin.sym} 480 50 0 0 {name=l13 sig_type=std_logic lab=hold}
C {lab_pin.sym} 480 150 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 170 0 0 {name=l15 sig_type=std_logic lab=hold}
C {lab_pin.sym} 480 270 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l17 sig_type=std_logic lab=hold}
C {lab_pin.sym} 700 100 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 50 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 150 0 0 {name=l20 sig_type=std_logic lab=release}
C {lab_pin.sym} 620 220 0 0 {name=l21 sig_type=std_logic lab=hold}
C {lab_pin.sym} 700 220 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 170 0 0 {name=l23 sig_type=std_logic lab=release}
C {lab_pin.sym} 680 270 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 340 0 0 {name=l25 sig_type=std_logic lab=release}
C {lab_pin.sym} 700 340 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 290 0 0 {name=l27 sig_type=std_logic lab=hold}
C {lab_pin.sym} 680 390 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l29 sig_type=std_logic lab=release}
C {lab_pin.sym} 900 100 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 50 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 150 0 0 {name=l32 sig_type=std_logic lab=drive}
C {lab_pin.sym} 820 220 0 0 {name=l33 sig_type=std_logic lab=release}
C {lab_pin.sym} 900 220 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 170 0 0 {name=l35 sig_type=std_logic lab=drive}
C {lab_pin.sym} 880 270 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 110 0 0 {name=l37 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1040 210 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 160 0 0 {name=l39 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1240 160 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 110 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 210 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {iopin.sym} -60 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} -60 -30 0 0 {name=p2 lab=VSS}
T {C3 (1.0 pF) lifts M1's gate with VDD in
the first tens of picoseconds of a CDM
discharge, before M3 has turned on. A
larger C3 lifts the gate in a 1 us ramp,
which the short R3 holds down.} 960 600 0 0 0.2 0.2 {}
N 960 130 960 110 {lab=drive}
N 960 190 960 210 {lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 960 160 0 0 {name=C3
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 960 110 0 0 {name=l43 sig_type=std_logic lab=drive}
C {lab_pin.sym} 960 210 0 0 {name=l44 sig_type=std_logic lab=VDD}
