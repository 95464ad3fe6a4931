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
L 4 -60 440 60 440 {}
L 4 -60 0 -60 440 {}
L 4 60 0 60 440 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
L 7 -80 20 -60 20 {}
T {VDD} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 7 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=EN dir=inout}
L 7 -80 60 -60 60 {}
T {EN} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=IBIAS dir=inout}
L 7 -80 80 -60 80 {}
T {IBIAS} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VCM dir=inout}
L 7 -80 100 -60 100 {}
T {VCM} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ENDLY dir=inout}
L 7 -80 120 -60 120 {}
T {ENDLY} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ENB dir=inout}
L 7 -80 140 -60 140 {}
T {ENB} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=IBD1 dir=inout}
L 7 -80 160 -60 160 {}
T {IBD1} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=IBD2 dir=inout}
L 7 -80 180 -60 180 {}
T {IBD2} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=IBD3 dir=inout}
L 7 -80 200 -60 200 {}
T {IBD3} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=IBD4 dir=inout}
L 7 -80 220 -60 220 {}
T {IBD4} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=IBD5 dir=inout}
L 7 -80 240 -60 240 {}
T {IBD5} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=IBD6 dir=inout}
L 7 -80 260 -60 260 {}
T {IBD6} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=IBC1 dir=inout}
L 7 -80 280 -60 280 {}
T {IBC1} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=IBC2 dir=inout}
L 7 -80 300 -60 300 {}
T {IBC2} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=IBV dir=inout}
L 7 -80 320 -60 320 {}
T {IBV} -55 314 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=IBT dir=inout}
L 7 -80 340 -60 340 {}
T {IBT} -55 334 0 0 0.2 0.2 {}
B 5 -82.5 357.5 -77.5 362.5 {name=IBA dir=inout}
L 7 -80 360 -60 360 {}
T {IBA} -55 354 0 0 0.2 0.2 {}
B 5 -82.5 377.5 -77.5 382.5 {name=IBO1 dir=inout}
L 7 -80 380 -60 380 {}
T {IBO1} -55 374 0 0 0.2 0.2 {}
B 5 -82.5 397.5 -77.5 402.5 {name=IBO2 dir=inout}
L 7 -80 400 -60 400 {}
T {IBO2} -55 394 0 0 0.2 0.2 {}
B 5 -82.5 417.5 -77.5 422.5 {name=IBS dir=inout}
L 7 -80 420 -60 420 {}
T {IBS} -55 414 0 0 0.2 0.2 {}
T {@symname} -55 445 0 0 0.3 0.3 {}
T {@name} -55 -25 0 0 0.3 0.3 {}
