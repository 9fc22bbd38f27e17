v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 70 80 70 {}
L 4 -80 -50 -80 70 {}
L 4 80 -50 80 70 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=PAD dir=inout}
T {PAD} -75 -36 0 0 0.2 0.2 {}
L 7 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=AP dir=inout}
T {AP} 75 -36 0 1 0.2 0.2 {}
L 7 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=KN dir=inout}
T {KN} 75 4 0 1 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
T {VSS} -75 44 0 0 0.2 0.2 {}
T {@symname} -40 75 0 0 0.25 0.25 {}
T {@name} -40 -75 0 0 0.25 0.25 {}
