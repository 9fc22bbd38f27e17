v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 80 80 80 {}
L 4 -80 -90 -80 80 {}
L 4 80 -90 80 80 {}
L 7 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=RF dir=inout}
T {RF} -75 -76 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=GN dir=inout}
T {GN} -75 -36 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=GP dir=inout}
T {GP} -75 4 0 0 0.2 0.2 {}
L 7 100 -70 80 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=VDD dir=inout}
T {VDD} 75 -76 0 1 0.2 0.2 {}
L 7 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VSS dir=inout}
T {VSS} 75 -36 0 1 0.2 0.2 {}
T {@symname} -40 85 0 0 0.25 0.25 {}
T {@name} -40 -115 0 0 0.25 0.25 {}
