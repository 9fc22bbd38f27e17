v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 7 -100 -20 -80 -20 {}
T {RFI} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RFI dir=in}
L 7 80 -120 100 -120 {}
T {LGA} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=LGA dir=inout}
L 7 80 -80 100 -80 {}
T {GATE} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=GATE dir=inout}
L 7 80 -40 100 -40 {}
T {SRC} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=SRC dir=inout}
L 7 80 0 100 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 7 -100 20 -80 20 {}
T {CAS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CAS dir=in}
L 7 80 40 100 40 {}
T {VDD} 75 34 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
L 7 80 80 100 80 {}
T {VSS} 75 74 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -165 0 0 0.3 0.3 {}
T {@name} -45 145 0 0 0.3 0.3 {}
