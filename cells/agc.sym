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
L 4 -60 260 60 260 {}
L 4 -60 0 -60 260 {}
L 4 60 0 60 260 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
L 7 -80 20 -60 20 {}
T {VDD} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 7 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ENDLY dir=inout}
L 7 -80 60 -60 60 {}
T {ENDLY} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=SI dir=inout}
L 7 -80 80 -60 80 {}
T {SI} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=SQ dir=inout}
L 7 -80 100 -60 100 {}
T {SQ} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VSET dir=inout}
L 7 -80 120 -60 120 {}
T {VSET} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VMID dir=inout}
L 7 -80 140 -60 140 {}
T {VMID} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VC1 dir=inout}
L 7 -80 160 -60 160 {}
T {VC1} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=VC2 dir=inout}
L 7 -80 180 -60 180 {}
T {VC2} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=VPRE dir=inout}
L 7 -80 200 -60 200 {}
T {VPRE} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=VG4 dir=inout}
L 7 -80 220 -60 220 {}
T {VG4} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=IB dir=inout}
L 7 -80 240 -60 240 {}
T {IB} -55 234 0 0 0.2 0.2 {}
T {@symname} -55 265 0 0 0.3 0.3 {}
T {@name} -55 -25 0 0 0.3 0.3 {}
