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
L 4 -60 220 60 220 {}
L 4 -60 0 -60 220 {}
L 4 60 0 60 220 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
L 7 -80 20 -60 20 {}
T {VDD} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 7 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=V1P dir=inout}
L 7 -80 60 -60 60 {}
T {V1P} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=V1N dir=inout}
L 7 -80 80 -60 80 {}
T {V1N} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=V2P dir=inout}
L 7 -80 100 -60 100 {}
T {V2P} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=V2N dir=inout}
L 7 -80 120 -60 120 {}
T {V2N} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=TRIM1 dir=inout}
L 7 -80 140 -60 140 {}
T {TRIM1} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=TRIM2 dir=inout}
L 7 -80 160 -60 160 {}
T {TRIM2} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=ENDLY dir=inout}
L 7 -80 180 -60 180 {}
T {ENDLY} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=IB dir=inout}
L 7 -80 200 -60 200 {}
T {IB} -55 194 0 0 0.2 0.2 {}
T {@symname} -55 225 0 0 0.3 0.3 {}
T {@name} -55 -25 0 0 0.3 0.3 {}
