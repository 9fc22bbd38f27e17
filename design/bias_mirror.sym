v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 7 -100 -80 -80 -80 {}
T {IREF} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IREF dir=in}
L 7 80 -80 100 -80 {}
T {NB} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=NB dir=out}
L 7 80 -40 100 -40 {}
T {BIAS} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=BIAS dir=out}
L 7 -100 -40 -80 -40 {}
T {TRIM0} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TRIM0 dir=in}
L 7 -100 0 -80 0 {}
T {TRIM1} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM1 dir=in}
L 7 -100 40 -80 40 {}
T {ENI} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ENI dir=in}
L 7 80 0 100 0 {}
T {VDD} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
L 7 80 40 100 40 {}
T {VSS} 75 34 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {@symname} -45 -125 0 0 0.3 0.3 {}
T {@name} -45 105 0 0 0.3 0.3 {}
