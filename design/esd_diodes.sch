v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS TO VSS} 120 -40 0 0 0.3 0.3 {layer=4}
T {PMOS TO VDD} 440 -40 0 0 0.3 0.3 {layer=4}
T {4 x 2 fingers, drain 5 x 18 um each:
about 365 fF of junction at 0 V.
Four instances keep 90 mA near 1.0 V,
because the model turns each junction
linear above 1.5 mA.} 120 200 0 0 0.2 0.2 {}
T {4 x 2 fingers, drain 5 x 30 um each:
about 375 fF at 1.2 V reverse. The drain
is longer than DN1's, because the p+ to
n-well junction has less per um2.} 440 200 0 0 0.2 0.2 {}
T {L is 0.36 um on both, the least channel length that
the kit's layout rules recommend for I/O devices.} 120 300 0 0 0.2 0.2 {}
N 220 70 220 40 {lab=KN}
N 180 100 140 100 {lab=GN}
N 220 130 220 160 {lab=VSS}
N 220 100 260 100 {lab=VSS}
N 260 100 260 160 {lab=VSS}
N 220 160 260 160 {lab=VSS}
N 540 70 540 40 {lab=VDD}
N 540 100 580 100 {lab=VDD}
N 580 100 580 40 {lab=VDD}
N 540 40 580 40 {lab=VDD}
N 500 100 460 100 {lab=GP}
N 540 130 540 160 {lab=AP}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=DN1
l=0.36u
w=10u
ng=2
m=4
as=3.4p
ad=90p
ps=11.4u
pd=36u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=DP1
l=0.36u
w=10u
ng=2
m=4
as=3.4p
ad=150p
ps=11.4u
pd=60u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 220 40 0 0 {name=l1 sig_type=std_logic lab=KN}
C {lab_pin.sym} 140 100 0 0 {name=l2 sig_type=std_logic lab=GN}
C {lab_pin.sym} 220 160 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 40 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 100 0 0 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} 540 160 0 0 {name=l6 sig_type=std_logic lab=AP}
C {iopin.sym} -60 -60 0 0 {name=p1 lab=AP}
C {iopin.sym} -60 -30 0 0 {name=p2 lab=KN}
C {iopin.sym} -60 0 0 0 {name=p3 lab=GN}
C {iopin.sym} -60 30 0 0 {name=p4 lab=GP}
C {iopin.sym} -60 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -60 90 0 0 {name=p6 lab=VSS}
