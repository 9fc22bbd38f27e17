v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DG1, TO VSS} 120 -40 0 0 0.3 0.3 {layer=4}
T {DG2, TO VDD} 440 -40 0 0 0.3 0.3 {layer=4}
T {4 x 1 um, one finger each:
four instances keep 30 mA near 1.1 V,
because the model turns each junction
linear above 1.5 mA. The width only
adds capacitance at G.} 120 200 0 0 0.2 0.2 {}
T {4 x 1 um, as DG1. Each drain holds two
contact columns for the 2 kV current and
is shared by two gates (0.36 um2 a device),
so both diodes put about 6.5 fF on G,
overlap included, and 7.9 fF with wiring.} 440 200 0 0 0.2 0.2 {}
T {L is 0.36 um on both, the least channel length that
the kit's layout rules recommend for I/O devices.} 120 300 0 0 0.2 0.2 {}
N 220 70 220 40 {lab=G}
N 180 100 140 100 {lab=VSS}
N 220 130 220 160 {lab=VSS}
N 220 100 260 100 {lab=VSS}
N 260 100 260 160 {lab=VSS}
N 220 160 260 160 {lab=VSS}
N 540 70 540 40 {lab=VDD}
N 540 100 580 100 {lab=VDD}
N 580 100 580 40 {lab=VDD}
N 540 40 580 40 {lab=VDD}
N 500 100 460 100 {lab=VDD}
N 540 130 540 160 {lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=DG1
l=0.36u
w=1u
ng=1
m=4
as=0.27p
ad=0.36p
ps=2.03u
pd=1.72u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=DG2
l=0.36u
w=1u
ng=1
m=4
as=0.27p
ad=0.36p
ps=2.03u
pd=1.72u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 220 40 0 0 {name=l1 sig_type=std_logic lab=G}
C {lab_pin.sym} 140 100 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 160 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 40 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 100 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 160 0 0 {name=l6 sig_type=std_logic lab=G}
C {iopin.sym} -60 -60 0 0 {name=p1 lab=G}
C {iopin.sym} -60 -30 0 0 {name=p2 lab=VDD}
C {iopin.sym} -60 0 0 0 {name=p3 lab=VSS}
