v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 -60 160 60 160 {}
L 4 -60 0 -60 160 {}
L 4 60 0 60 160 {}
B 5 -82.5 17.5 -77.5 22.5 {name=AP dir=inout}
L 7 -80 20 -60 20 {}
T {AP} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=AN dir=inout}
L 7 -80 40 -60 40 {}
T {AN} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=P dir=inout}
L 7 -80 60 -60 60 {}
T {P} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=N dir=inout}
L 7 -80 80 -60 80 {}
T {N} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=G1 dir=inout}
L 7 -80 100 -60 100 {}
T {G1} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=G2 dir=inout}
L 7 -80 120 -60 120 {}
T {G2} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VSS dir=inout}
L 7 -80 140 -60 140 {}
T {VSS} -55 134 0 0 0.2 0.2 {}
T {@symname} -55 165 0 0 0.3 0.3 {}
T {@name} -55 -25 0 0 0.3 0.3 {}
