v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by hand in xschem. This schematic is the source of the cell.} -200 -720 0 0 0.5 0.5 {}
T {BIAS} -200 -640 0 0 0.4 0.4 {}
T {FOLLOWERS} 760 -640 0 0 0.4 0.4 {}
T {INVERTED COPIES} 2140 -640 0 0 0.4 0.4 {}
T {ZP} 2760 -640 0 0 0.4 0.4 {}
T {ZN} 3010 -640 0 0 0.4 0.4 {}
T {5 uA reference, 0.5 um
fingers like the copies} 40 -545 0 0 0.2 0.2 {}
T {NCB near 0.8 V leaves
the NMOS mirrors 0.2 V} 20 125 0 0 0.2 0.2 {}
T {PCB 1 V below VDD leaves the
PMOS copies 0.2 V at ss_cold} 640 -545 0 0 0.2 0.2 {}
T {X follows Y up one PMOS and
down one NMOS, XREF alike} 940 -545 0 0 0.2 0.2 {}
T {13 um2, because it sets most of
the Y-to-X offset (18 mV sigma
at 0.33 um2)} 940 -150 0 0 0.2 0.2 {}
T {8 uA in weak inversion,
about 4 kohm at X} 1270 -240 0 0 0.2 0.2 {}
T {no diode cascode, so every copy
shares the diode's Vds error} 1190 -545 0 0 0.2 0.2 {}
T {mirrors built of 4 uA units, because
the corners move a finger's current
with the finger count (25% at ss, ff)} 2240 -545 0 0 0.2 0.2 {}
T {each follower current at half,
an NMOS gate for the other
output's sink} 2235 -225 0 0 0.2 0.2 {}
T {twice the X path sourced against
twice the XREF path sunk,
16 uA each at rest} 2835 -225 0 0 0.2 0.2 {}
T {the mirror image of ZP} 3085 -225 0 0 0.2 0.2 {}
N -200 -560 3070 -560 {lab=VDD}
N -200 280 3070 280 {lab=VSS}
N -200 -350 20 -350 {lab=IB}
N 20 -350 1530 -350 {lab=IB}
N 20 -430 20 -560 {lab=VDD}
N 220 -430 220 -560 {lab=VDD}
N 420 -430 420 -560 {lab=VDD}
N 620 -430 620 -560 {lab=VDD}
N 920 -430 920 -560 {lab=VDD}
N 1170 -430 1170 -560 {lab=VDD}
N 1570 -430 1570 -560 {lab=VDD}
N 1820 -430 1820 -560 {lab=VDD}
N 2220 -430 2220 -560 {lab=VDD}
N 2470 -430 2470 -560 {lab=VDD}
N 2820 -430 2820 -560 {lab=VDD}
N 3070 -430 3070 -560 {lab=VDD}
N 220 170 220 280 {lab=VSS}
N 420 170 420 280 {lab=VSS}
N 620 170 620 280 {lab=VSS}
N 1170 170 1170 280 {lab=VSS}
N 1820 170 1820 280 {lab=VSS}
N 2220 170 2220 280 {lab=VSS}
N 2470 170 2470 280 {lab=VSS}
N 2820 170 2820 280 {lab=VSS}
N 3070 170 3070 280 {lab=VSS}
C {iopin.sym} -200 -560 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 280 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 -350 0 1 {name=p3 lab=IB}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -400 0 0 {name=MB L=1 W=2.5 nf=5 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N -20 -400 -20 -370 {lab=IB}
N -20 -370 20 -370 {lab=IB}
N 20 -370 20 -350 {lab=IB}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -400 0 0 {name=MBC L=1 W=0.5 nf=1 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 180 -400 180 -350 {lab=IB}
N 220 -370 220 110 {lab=NCB}
C {lab_pin.sym} 220 -200 0 1 {name=l1 sig_type=std_logic lab=NCB}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 140 0 0 {name=MNCB L=6 W=0.5 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 180 140 180 110 {lab=NCB}
N 180 110 220 110 {lab=NCB}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 -400 0 0 {name=MBN L=1 W=0.5 nf=1 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 380 -400 380 -350 {lab=IB}
N 420 -370 420 -50 {lab=NB}
C {lab_pin.sym} 420 -200 0 1 {name=l2 sig_type=std_logic lab=NB}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 -20 0 0 {name=MNBC L=1 W=1.5 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -20 0 0 {name=l3 sig_type=std_logic lab=NCB}
N 420 10 420 110 {lab=SNB}
C {lab_pin.sym} 420 60 0 1 {name=l4 sig_type=std_logic lab=SNB}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 140 0 0 {name=MNB L=2 W=1.5 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 380 140 330 140 {lab=NB}
N 330 140 330 -120 {lab=NB}
N 330 -120 420 -120 {lab=NB}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 -400 0 0 {name=MPCB L=3 W=0.5 nf=1 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 580 -400 580 -370 {lab=PCB}
N 580 -370 620 -370 {lab=PCB}
N 620 -370 620 110 {lab=PCB}
C {lab_pin.sym} 620 -120 0 1 {name=l5 sig_type=std_logic lab=PCB}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 140 0 0 {name=MPCS L=2 W=1.5 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=l6 sig_type=std_logic lab=NB}
C {iopin.sym} 740 -200 0 1 {name=p4 lab=Y}
N 740 -200 880 -200 {lab=Y}
C {capa.sym} 790 -170 0 0 {name=Cwire_Y m=1 value=5f}
C {lab_pin.sym} 790 -140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 -400 0 0 {name=MBS L=1 W=1 nf=2 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 880 -400 880 -350 {lab=IB}
N 920 -370 920 -230 {lab=B}
C {lab_pin.sym} 920 -300 0 1 {name=l8 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 -200 0 0 {name=MSF L=1 W=13 nf=2 mult=1 body=B model=pfet_01v8_lvt spiceprefix=X}
N 920 -170 920 280 {lab=VSS}
N 920 -260 1130 -260 {lab=B}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1150 -400 0 0 {name=MD L=0.35 W=2 nf=2 mult=2 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 1130 -400 1130 -370 {lab=D}
N 1130 -370 1170 -370 {lab=D}
N 1170 -370 1170 -290 {lab=D}
N 1170 -320 2780 -320 {lab=D}
C {lab_pin.sym} 1260 -320 0 0 {name=l9 sig_type=std_logic lab=D}
C {capa.sym} 1450 -290 0 0 {name=Cwire_D m=1 value=5f}
C {lab_pin.sym} 1450 -260 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1150 -260 0 0 {name=MX L=0.25 W=8 nf=4 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 1170 -230 1170 -50 {lab=X}
N 1170 -160 1250 -160 {lab=X}
C {iopin.sym} 1250 -160 0 0 {name=p5 lab=X}
C {capa.sym} 1210 -130 0 0 {name=Cwire_X m=1 value=5f}
C {lab_pin.sym} 1210 -100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1150 -20 0 0 {name=MSC L=1 W=12 nf=8 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1130 -20 0 0 {name=l12 sig_type=std_logic lab=NCB}
N 1170 10 1170 110 {lab=SX}
C {lab_pin.sym} 1170 60 0 1 {name=l13 sig_type=std_logic lab=SX}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1150 140 0 0 {name=MS L=2 W=12 nf=8 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1130 140 0 0 {name=l14 sig_type=std_logic lab=NB}
C {iopin.sym} 1400 -200 0 1 {name=p6 lab=YREF}
N 1400 -200 1530 -200 {lab=YREF}
C {capa.sym} 1450 -170 0 0 {name=Cwire_YREF m=1 value=5f}
C {lab_pin.sym} 1450 -140 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1550 -400 0 0 {name=MBSR L=1 W=1 nf=2 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 1530 -400 1530 -350 {lab=IB}
N 1570 -370 1570 -230 {lab=BR}
C {lab_pin.sym} 1570 -290 0 1 {name=l16 sig_type=std_logic lab=BR}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1550 -200 0 0 {name=MSFR L=1 W=13 nf=2 mult=1 body=BR model=pfet_01v8_lvt spiceprefix=X}
N 1570 -170 1570 280 {lab=VSS}
N 1570 -260 1780 -260 {lab=BR}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1800 -400 0 0 {name=MDR L=0.35 W=2 nf=2 mult=2 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 1780 -400 1780 -370 {lab=DR}
N 1780 -370 1820 -370 {lab=DR}
N 1820 -370 1820 -290 {lab=DR}
N 1820 -350 3030 -350 {lab=DR}
C {lab_pin.sym} 1910 -350 0 0 {name=l17 sig_type=std_logic lab=DR}
C {capa.sym} 2920 -320 0 0 {name=Cwire_DR m=1 value=5f}
C {lab_pin.sym} 2920 -290 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1800 -260 0 0 {name=MXR L=0.25 W=8 nf=4 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 1820 -230 1820 -50 {lab=XREF}
N 1820 -160 1900 -160 {lab=XREF}
C {iopin.sym} 1900 -160 0 0 {name=p7 lab=XREF}
C {capa.sym} 1860 -130 0 0 {name=Cwire_XREF m=1 value=5f}
C {lab_pin.sym} 1860 -100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1800 -20 0 0 {name=MSCR L=1 W=12 nf=8 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -20 0 0 {name=l20 sig_type=std_logic lab=NCB}
N 1820 10 1820 110 {lab=SXR}
C {lab_pin.sym} 1820 60 0 1 {name=l21 sig_type=std_logic lab=SXR}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1800 140 0 0 {name=MSR L=2 W=12 nf=8 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 140 0 0 {name=l22 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2200 -400 0 0 {name=MAP L=0.35 W=2 nf=2 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 2180 -400 2180 -320 {lab=D}
N 2220 -370 2220 -290 {lab=SAP}
C {lab_pin.sym} 2220 -300 0 1 {name=l23 sig_type=std_logic lab=SAP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2200 -260 0 0 {name=MAPC L=1 W=8 nf=4 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -260 0 0 {name=l24 sig_type=std_logic lab=PCB}
N 2220 -230 2220 -50 {lab=AN}
C {lab_pin.sym} 2220 -180 0 1 {name=l25 sig_type=std_logic lab=AN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2200 -20 0 0 {name=MANC L=1 W=4 nf=4 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -20 0 0 {name=l26 sig_type=std_logic lab=NCB}
N 2220 10 2220 110 {lab=SAN}
C {lab_pin.sym} 2220 25 0 1 {name=l27 sig_type=std_logic lab=SAN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2200 140 0 0 {name=MAN L=0.25 W=2 nf=2 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 2180 140 2180 50 {lab=AN}
N 2130 50 3030 50 {lab=AN}
N 2130 50 2130 -120 {lab=AN}
N 2130 -120 2220 -120 {lab=AN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2450 -400 0 0 {name=MARP L=0.35 W=2 nf=2 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 2430 -400 2430 -350 {lab=DR}
N 2470 -370 2470 -290 {lab=SARP}
C {lab_pin.sym} 2470 -300 0 1 {name=l28 sig_type=std_logic lab=SARP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2450 -260 0 0 {name=MARPC L=1 W=8 nf=4 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2430 -260 0 0 {name=l29 sig_type=std_logic lab=PCB}
N 2470 -230 2470 -50 {lab=ANR}
C {lab_pin.sym} 2470 -180 0 1 {name=l30 sig_type=std_logic lab=ANR}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2450 -20 0 0 {name=MANRC L=1 W=4 nf=4 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2430 -20 0 0 {name=l31 sig_type=std_logic lab=NCB}
N 2470 10 2470 110 {lab=SANR}
C {lab_pin.sym} 2470 25 0 1 {name=l32 sig_type=std_logic lab=SANR}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2450 140 0 0 {name=MANR L=0.25 W=2 nf=2 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 2430 140 2430 80 {lab=ANR}
N 2380 80 2780 80 {lab=ANR}
N 2380 80 2380 -120 {lab=ANR}
N 2380 -120 2470 -120 {lab=ANR}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2800 -400 0 0 {name=MZPP L=0.35 W=2 nf=2 mult=4 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 2780 -400 2780 -320 {lab=D}
N 2820 -370 2820 -290 {lab=SZPP}
C {lab_pin.sym} 2820 -300 0 1 {name=l33 sig_type=std_logic lab=SZPP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2800 -260 0 0 {name=MZPPC L=1 W=8 nf=4 mult=4 body=VDD model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 -260 0 0 {name=l34 sig_type=std_logic lab=PCB}
N 2820 -230 2820 -50 {lab=ZP}
N 2820 -160 2900 -160 {lab=ZP}
C {iopin.sym} 2900 -160 0 0 {name=p8 lab=ZP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2800 -20 0 0 {name=MZPNC L=1 W=4 nf=4 mult=4 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 -20 0 0 {name=l35 sig_type=std_logic lab=NCB}
N 2820 10 2820 110 {lab=SZPN}
C {lab_pin.sym} 2820 25 0 1 {name=l36 sig_type=std_logic lab=SZPN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2800 140 0 0 {name=MZPN L=0.25 W=2 nf=2 mult=4 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 2780 140 2780 80 {lab=ANR}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3050 -400 0 0 {name=MZNP L=0.35 W=2 nf=2 mult=4 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 3030 -400 3030 -350 {lab=DR}
N 3070 -370 3070 -290 {lab=SZNP}
C {lab_pin.sym} 3070 -300 0 1 {name=l37 sig_type=std_logic lab=SZNP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3050 -260 0 0 {name=MZNPC L=1 W=8 nf=4 mult=4 body=VDD model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3030 -260 0 0 {name=l38 sig_type=std_logic lab=PCB}
N 3070 -230 3070 -50 {lab=ZN}
N 3070 -160 3150 -160 {lab=ZN}
C {iopin.sym} 3150 -160 0 0 {name=p9 lab=ZN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3050 -20 0 0 {name=MZNNC L=1 W=4 nf=4 mult=4 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3030 -20 0 0 {name=l39 sig_type=std_logic lab=NCB}
N 3070 10 3070 110 {lab=SZNN}
C {lab_pin.sym} 3070 25 0 1 {name=l40 sig_type=std_logic lab=SZNN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3050 140 0 0 {name=MZNN L=0.25 W=2 nf=2 mult=4 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 3030 140 3030 50 {lab=AN}
