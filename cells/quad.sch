v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by hand in xschem. This schematic is the source of the cell.} -160 -320 0 0 0.5 0.5 {}
T {W/L 2/4 puts 1 MHz at VG1 - VG2 near 0.1 V
with 2 pF a side, 8 um2 each for matching} -140 170 0 0 0.2 0.2 {}
T {cross pair M3, M4 carries the G2 share,
so even orders cancel in P - N} 320 170 0 0 0.2 0.2 {}
C {iopin.sym} -140 -100 0 1 {name=p1 lab=AP}
C {iopin.sym} 890 -100 0 0 {name=p2 lab=AN}
C {iopin.sym} -140 80 0 1 {name=p3 lab=P}
C {iopin.sym} 890 120 0 0 {name=p4 lab=N}
C {iopin.sym} -140 0 0 1 {name=p5 lab=G1}
C {iopin.sym} 375 -150 0 1 {name=p6 lab=G2}
C {iopin.sym} -140 240 0 1 {name=p7 lab=VSS}
T {body of M1 to M4} -100 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 0 0 0 {name=M1 L=4 W=2 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 0 0 1 {name=M3 L=4 W=2 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 450 0 0 0 {name=M4 L=4 W=2 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 750 0 0 1 {name=M2 L=4 W=2 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N -140 -100 280 -100 {lab=AP}
N 20 -30 20 -100 {lab=AP}
N 280 -30 280 -100 {lab=AP}
N 470 -100 890 -100 {lab=AN}
N 470 -30 470 -100 {lab=AN}
N 730 -30 730 -100 {lab=AN}
N -140 0 -20 0 {lab=G1}
N -60 0 -60 -200 {lab=G1}
N -60 -200 810 -200 {lab=G1}
N 810 -200 810 0 {lab=G1}
N 810 0 770 0 {lab=G1}
N 320 0 430 0 {lab=G2}
N 375 0 375 -150 {lab=G2}
N -140 80 470 80 {lab=P}
N 20 30 20 80 {lab=P}
N 470 30 470 80 {lab=P}
N 280 120 890 120 {lab=N}
N 280 30 280 120 {lab=N}
N 730 30 730 120 {lab=N}
