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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1150 -260 0 0 {name=MX L=0.25 W=8 nf=4 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 1170 -230 1170 -50 {lab=X}
N 1170 -160 1250 -160 {lab=X}
C {iopin.sym} 1250 -160 0 0 {name=p5 lab=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1150 -20 0 0 {name=MSC L=1 W=12 nf=8 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1130 -20 0 0 {name=l12 sig_type=std_logic lab=NCB}
N 1170 10 1170 110 {lab=SX}
C {lab_pin.sym} 1170 60 0 1 {name=l13 sig_type=std_logic lab=SX}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1150 140 0 0 {name=MS L=2 W=12 nf=8 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1130 140 0 0 {name=l14 sig_type=std_logic lab=NB}
C {iopin.sym} 1400 -200 0 1 {name=p6 lab=YREF}
N 1400 -200 1530 -200 {lab=YREF}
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1800 -260 0 0 {name=MXR L=0.25 W=8 nf=4 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 1820 -230 1820 -50 {lab=XREF}
N 1820 -160 1900 -160 {lab=XREF}
C {iopin.sym} 1900 -160 0 0 {name=p7 lab=XREF}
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
T {WIRE LOADS: written by tools/wireloads.py (make wireloads) from the drawn core's extraction,
the estimated wire loads of the schematic, kept out of LVS; generated, not drawn by hand} -200 480 0 0 0.4 0.4 {}
C {capa.sym} -200 680 0 0 {name=Cwire_AN m=1 value=34f}
C {lab_pin.sym} -200 650 0 0 {name=lw1 sig_type=std_logic lab=AN}
C {lab_pin.sym} -200 710 0 0 {name=lw2 sig_type=std_logic lab=VSS}
C {capa.sym} 50 680 0 0 {name=Cwire_ANR m=1 value=40f}
C {lab_pin.sym} 50 650 0 0 {name=lw3 sig_type=std_logic lab=ANR}
C {lab_pin.sym} 50 710 0 0 {name=lw4 sig_type=std_logic lab=VSS}
C {capa.sym} 300 680 0 0 {name=Cwire_B m=1 value=43f}
C {lab_pin.sym} 300 650 0 0 {name=lw5 sig_type=std_logic lab=B}
C {lab_pin.sym} 300 710 0 0 {name=lw6 sig_type=std_logic lab=VSS}
C {capa.sym} 550 680 0 0 {name=Cwire_BR m=1 value=35f}
C {lab_pin.sym} 550 650 0 0 {name=lw7 sig_type=std_logic lab=BR}
C {lab_pin.sym} 550 710 0 0 {name=lw8 sig_type=std_logic lab=VSS}
C {capa.sym} 800 680 0 0 {name=Cwire_D m=1 value=33f}
C {lab_pin.sym} 800 650 0 0 {name=lw9 sig_type=std_logic lab=D}
C {lab_pin.sym} 800 710 0 0 {name=lw10 sig_type=std_logic lab=VSS}
C {capa.sym} 1050 680 0 0 {name=Cwire_DR m=1 value=40f}
C {lab_pin.sym} 1050 650 0 0 {name=lw11 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1050 710 0 0 {name=lw12 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 680 0 0 {name=Cwire_NB m=1 value=46f}
C {lab_pin.sym} 1300 650 0 0 {name=lw13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1300 710 0 0 {name=lw14 sig_type=std_logic lab=VSS}
C {capa.sym} 1550 680 0 0 {name=Cwire_NCB m=1 value=117f}
C {lab_pin.sym} 1550 650 0 0 {name=lw15 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 1550 710 0 0 {name=lw16 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 680 0 0 {name=Cwire_PCB m=1 value=90f}
C {lab_pin.sym} 1800 650 0 0 {name=lw17 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 1800 710 0 0 {name=lw18 sig_type=std_logic lab=VSS}
C {capa.sym} 2050 680 0 0 {name=Cwire_SAN m=1 value=43f}
C {lab_pin.sym} 2050 650 0 0 {name=lw19 sig_type=std_logic lab=SAN}
C {lab_pin.sym} 2050 710 0 0 {name=lw20 sig_type=std_logic lab=VSS}
C {capa.sym} -200 880 0 0 {name=Cwire_SANR m=1 value=20f}
C {lab_pin.sym} -200 850 0 0 {name=lw21 sig_type=std_logic lab=SANR}
C {lab_pin.sym} -200 910 0 0 {name=lw22 sig_type=std_logic lab=VSS}
C {capa.sym} 50 880 0 0 {name=Cwire_SAP m=1 value=37f}
C {lab_pin.sym} 50 850 0 0 {name=lw23 sig_type=std_logic lab=SAP}
C {lab_pin.sym} 50 910 0 0 {name=lw24 sig_type=std_logic lab=VSS}
C {capa.sym} 300 880 0 0 {name=Cwire_SARP m=1 value=38f}
C {lab_pin.sym} 300 850 0 0 {name=lw25 sig_type=std_logic lab=SARP}
C {lab_pin.sym} 300 910 0 0 {name=lw26 sig_type=std_logic lab=VSS}
C {capa.sym} 550 880 0 0 {name=Cwire_SNB m=1 value=34f}
C {lab_pin.sym} 550 850 0 0 {name=lw27 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 550 910 0 0 {name=lw28 sig_type=std_logic lab=VSS}
C {capa.sym} 800 880 0 0 {name=Cwire_SX m=1 value=32f}
C {lab_pin.sym} 800 850 0 0 {name=lw29 sig_type=std_logic lab=SX}
C {lab_pin.sym} 800 910 0 0 {name=lw30 sig_type=std_logic lab=VSS}
C {capa.sym} 1050 880 0 0 {name=Cwire_SXR m=1 value=39f}
C {lab_pin.sym} 1050 850 0 0 {name=lw31 sig_type=std_logic lab=SXR}
C {lab_pin.sym} 1050 910 0 0 {name=lw32 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 880 0 0 {name=Cwire_SZNN m=1 value=39f}
C {lab_pin.sym} 1300 850 0 0 {name=lw33 sig_type=std_logic lab=SZNN}
C {lab_pin.sym} 1300 910 0 0 {name=lw34 sig_type=std_logic lab=VSS}
C {capa.sym} 1550 880 0 0 {name=Cwire_SZNP m=1 value=54f}
C {lab_pin.sym} 1550 850 0 0 {name=lw35 sig_type=std_logic lab=SZNP}
C {lab_pin.sym} 1550 910 0 0 {name=lw36 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 880 0 0 {name=Cwire_SZPN m=1 value=33f}
C {lab_pin.sym} 1800 850 0 0 {name=lw37 sig_type=std_logic lab=SZPN}
C {lab_pin.sym} 1800 910 0 0 {name=lw38 sig_type=std_logic lab=VSS}
C {capa.sym} 2050 880 0 0 {name=Cwire_SZPP m=1 value=39f}
C {lab_pin.sym} 2050 850 0 0 {name=lw39 sig_type=std_logic lab=SZPP}
C {lab_pin.sym} 2050 910 0 0 {name=lw40 sig_type=std_logic lab=VSS}
C {capa.sym} -200 1080 0 0 {name=Cwire_XREF m=1 value=30f}
C {lab_pin.sym} -200 1050 0 0 {name=lw41 sig_type=std_logic lab=XREF}
C {lab_pin.sym} -200 1110 0 0 {name=lw42 sig_type=std_logic lab=VSS}
C {capa.sym} 50 1080 0 0 {name=Cwire_AN_PCB m=1 value=21f}
C {lab_pin.sym} 50 1050 0 0 {name=lw43 sig_type=std_logic lab=AN}
C {lab_pin.sym} 50 1110 0 0 {name=lw44 sig_type=std_logic lab=PCB}
C {capa.sym} 300 1080 0 0 {name=Cwire_AN_SAN m=1 value=20f}
C {lab_pin.sym} 300 1050 0 0 {name=lw45 sig_type=std_logic lab=AN}
C {lab_pin.sym} 300 1110 0 0 {name=lw46 sig_type=std_logic lab=SAN}
C {capa.sym} 550 1080 0 0 {name=Cwire_AN_SANR m=1 value=18f}
C {lab_pin.sym} 550 1050 0 0 {name=lw47 sig_type=std_logic lab=AN}
C {lab_pin.sym} 550 1110 0 0 {name=lw48 sig_type=std_logic lab=SANR}
C {capa.sym} 800 1080 0 0 {name=Cwire_AN_SAP m=1 value=6f}
C {lab_pin.sym} 800 1050 0 0 {name=lw49 sig_type=std_logic lab=AN}
C {lab_pin.sym} 800 1110 0 0 {name=lw50 sig_type=std_logic lab=SAP}
C {capa.sym} 1050 1080 0 0 {name=Cwire_AN_Y m=1 value=5f}
C {lab_pin.sym} 1050 1050 0 0 {name=lw51 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1050 1110 0 0 {name=lw52 sig_type=std_logic lab=Y}
C {capa.sym} 1300 1080 0 0 {name=Cwire_AN_YREF m=1 value=11f}
C {lab_pin.sym} 1300 1050 0 0 {name=lw53 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1300 1110 0 0 {name=lw54 sig_type=std_logic lab=YREF}
C {capa.sym} 1550 1080 0 0 {name=Cwire_ANR_PCB m=1 value=19f}
C {lab_pin.sym} 1550 1050 0 0 {name=lw55 sig_type=std_logic lab=ANR}
C {lab_pin.sym} 1550 1110 0 0 {name=lw56 sig_type=std_logic lab=PCB}
C {capa.sym} 1800 1080 0 0 {name=Cwire_ANR_SANR m=1 value=21f}
C {lab_pin.sym} 1800 1050 0 0 {name=lw57 sig_type=std_logic lab=ANR}
C {lab_pin.sym} 1800 1110 0 0 {name=lw58 sig_type=std_logic lab=SANR}
C {capa.sym} 2050 1080 0 0 {name=Cwire_ANR_SARP m=1 value=6f}
C {lab_pin.sym} 2050 1050 0 0 {name=lw59 sig_type=std_logic lab=ANR}
C {lab_pin.sym} 2050 1110 0 0 {name=lw60 sig_type=std_logic lab=SARP}
C {capa.sym} -200 1280 0 0 {name=Cwire_ANR_SZPN m=1 value=22f}
C {lab_pin.sym} -200 1250 0 0 {name=lw61 sig_type=std_logic lab=ANR}
C {lab_pin.sym} -200 1310 0 0 {name=lw62 sig_type=std_logic lab=SZPN}
C {capa.sym} 50 1280 0 0 {name=Cwire_ANR_ZP m=1 value=10f}
C {lab_pin.sym} 50 1250 0 0 {name=lw63 sig_type=std_logic lab=ANR}
C {lab_pin.sym} 50 1310 0 0 {name=lw64 sig_type=std_logic lab=ZP}
C {capa.sym} 300 1280 0 0 {name=Cwire_B_BR m=1 value=40f}
C {lab_pin.sym} 300 1250 0 0 {name=lw65 sig_type=std_logic lab=B}
C {lab_pin.sym} 300 1310 0 0 {name=lw66 sig_type=std_logic lab=BR}
C {capa.sym} 550 1280 0 0 {name=Cwire_B_D m=1 value=19f}
C {lab_pin.sym} 550 1250 0 0 {name=lw67 sig_type=std_logic lab=B}
C {lab_pin.sym} 550 1310 0 0 {name=lw68 sig_type=std_logic lab=D}
C {capa.sym} 800 1280 0 0 {name=Cwire_B_DR m=1 value=17f}
C {lab_pin.sym} 800 1250 0 0 {name=lw69 sig_type=std_logic lab=B}
C {lab_pin.sym} 800 1310 0 0 {name=lw70 sig_type=std_logic lab=DR}
C {capa.sym} 1050 1280 0 0 {name=Cwire_B_IB m=1 value=7f}
C {lab_pin.sym} 1050 1250 0 0 {name=lw71 sig_type=std_logic lab=B}
C {lab_pin.sym} 1050 1310 0 0 {name=lw72 sig_type=std_logic lab=IB}
C {capa.sym} 1300 1280 0 0 {name=Cwire_B_PCB m=1 value=15f}
C {lab_pin.sym} 1300 1250 0 0 {name=lw73 sig_type=std_logic lab=B}
C {lab_pin.sym} 1300 1310 0 0 {name=lw74 sig_type=std_logic lab=PCB}
C {capa.sym} 1550 1280 0 0 {name=Cwire_BR_D m=1 value=15f}
C {lab_pin.sym} 1550 1250 0 0 {name=lw75 sig_type=std_logic lab=BR}
C {lab_pin.sym} 1550 1310 0 0 {name=lw76 sig_type=std_logic lab=D}
C {capa.sym} 1800 1280 0 0 {name=Cwire_BR_DR m=1 value=19f}
C {lab_pin.sym} 1800 1250 0 0 {name=lw77 sig_type=std_logic lab=BR}
C {lab_pin.sym} 1800 1310 0 0 {name=lw78 sig_type=std_logic lab=DR}
C {capa.sym} 2050 1280 0 0 {name=Cwire_BR_NB m=1 value=6f}
C {lab_pin.sym} 2050 1250 0 0 {name=lw79 sig_type=std_logic lab=BR}
C {lab_pin.sym} 2050 1310 0 0 {name=lw80 sig_type=std_logic lab=NB}
C {capa.sym} -200 1480 0 0 {name=Cwire_BR_SAP m=1 value=16f}
C {lab_pin.sym} -200 1450 0 0 {name=lw81 sig_type=std_logic lab=BR}
C {lab_pin.sym} -200 1510 0 0 {name=lw82 sig_type=std_logic lab=SAP}
C {capa.sym} 50 1480 0 0 {name=Cwire_BR_SX m=1 value=14f}
C {lab_pin.sym} 50 1450 0 0 {name=lw83 sig_type=std_logic lab=BR}
C {lab_pin.sym} 50 1510 0 0 {name=lw84 sig_type=std_logic lab=SX}
C {capa.sym} 300 1480 0 0 {name=Cwire_D_DR m=1 value=23f}
C {lab_pin.sym} 300 1450 0 0 {name=lw85 sig_type=std_logic lab=D}
C {lab_pin.sym} 300 1510 0 0 {name=lw86 sig_type=std_logic lab=DR}
C {capa.sym} 550 1480 0 0 {name=Cwire_D_PCB m=1 value=23f}
C {lab_pin.sym} 550 1450 0 0 {name=lw87 sig_type=std_logic lab=D}
C {lab_pin.sym} 550 1510 0 0 {name=lw88 sig_type=std_logic lab=PCB}
C {capa.sym} 800 1480 0 0 {name=Cwire_D_SZPP m=1 value=6f}
C {lab_pin.sym} 800 1450 0 0 {name=lw89 sig_type=std_logic lab=D}
C {lab_pin.sym} 800 1510 0 0 {name=lw90 sig_type=std_logic lab=SZPP}
C {capa.sym} 1050 1480 0 0 {name=Cwire_DR_SAP m=1 value=14f}
C {lab_pin.sym} 1050 1450 0 0 {name=lw91 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1050 1510 0 0 {name=lw92 sig_type=std_logic lab=SAP}
C {capa.sym} 1300 1480 0 0 {name=Cwire_DR_SZNP m=1 value=6f}
C {lab_pin.sym} 1300 1450 0 0 {name=lw93 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1300 1510 0 0 {name=lw94 sig_type=std_logic lab=SZNP}
C {capa.sym} 1550 1480 0 0 {name=Cwire_IB_NB m=1 value=16f}
C {lab_pin.sym} 1550 1450 0 0 {name=lw95 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1550 1510 0 0 {name=lw96 sig_type=std_logic lab=NB}
C {capa.sym} 1800 1480 0 0 {name=Cwire_NB_NCB m=1 value=24f}
C {lab_pin.sym} 1800 1450 0 0 {name=lw97 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1800 1510 0 0 {name=lw98 sig_type=std_logic lab=NCB}
C {capa.sym} 2050 1480 0 0 {name=Cwire_NB_PCB m=1 value=17f}
C {lab_pin.sym} 2050 1450 0 0 {name=lw99 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2050 1510 0 0 {name=lw100 sig_type=std_logic lab=PCB}
C {capa.sym} -200 1680 0 0 {name=Cwire_NB_SNB m=1 value=18f}
C {lab_pin.sym} -200 1650 0 0 {name=lw101 sig_type=std_logic lab=NB}
C {lab_pin.sym} -200 1710 0 0 {name=lw102 sig_type=std_logic lab=SNB}
C {capa.sym} 50 1680 0 0 {name=Cwire_NCB_PCB m=1 value=18f}
C {lab_pin.sym} 50 1650 0 0 {name=lw103 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 50 1710 0 0 {name=lw104 sig_type=std_logic lab=PCB}
C {capa.sym} 300 1680 0 0 {name=Cwire_NCB_SNB m=1 value=20f}
C {lab_pin.sym} 300 1650 0 0 {name=lw105 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 300 1710 0 0 {name=lw106 sig_type=std_logic lab=SNB}
C {capa.sym} 550 1680 0 0 {name=Cwire_NCB_SZNN m=1 value=17f}
C {lab_pin.sym} 550 1650 0 0 {name=lw107 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 550 1710 0 0 {name=lw108 sig_type=std_logic lab=SZNN}
C {capa.sym} 800 1680 0 0 {name=Cwire_NCB_ZN m=1 value=6f}
C {lab_pin.sym} 800 1650 0 0 {name=lw109 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 800 1710 0 0 {name=lw110 sig_type=std_logic lab=ZN}
C {capa.sym} 1050 1680 0 0 {name=Cwire_NCB_ZP m=1 value=13f}
C {lab_pin.sym} 1050 1650 0 0 {name=lw111 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 1050 1710 0 0 {name=lw112 sig_type=std_logic lab=ZP}
C {capa.sym} 1300 1680 0 0 {name=Cwire_PCB_ZN m=1 value=8f}
C {lab_pin.sym} 1300 1650 0 0 {name=lw113 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 1300 1710 0 0 {name=lw114 sig_type=std_logic lab=ZN}
C {capa.sym} 1550 1680 0 0 {name=Cwire_PCB_ZP m=1 value=8f}
C {lab_pin.sym} 1550 1650 0 0 {name=lw115 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 1550 1710 0 0 {name=lw116 sig_type=std_logic lab=ZP}
C {capa.sym} 1800 1680 0 0 {name=Cwire_SAN_SANR m=1 value=13f}
C {lab_pin.sym} 1800 1650 0 0 {name=lw117 sig_type=std_logic lab=SAN}
C {lab_pin.sym} 1800 1710 0 0 {name=lw118 sig_type=std_logic lab=SANR}
C {capa.sym} 2050 1680 0 0 {name=Cwire_SANR_SZPN m=1 value=11f}
C {lab_pin.sym} 2050 1650 0 0 {name=lw119 sig_type=std_logic lab=SANR}
C {lab_pin.sym} 2050 1710 0 0 {name=lw120 sig_type=std_logic lab=SZPN}
C {capa.sym} -200 1880 0 0 {name=Cwire_SAP_SARP m=1 value=14f}
C {lab_pin.sym} -200 1850 0 0 {name=lw121 sig_type=std_logic lab=SAP}
C {lab_pin.sym} -200 1910 0 0 {name=lw122 sig_type=std_logic lab=SARP}
C {capa.sym} 50 1880 0 0 {name=Cwire_SARP_SZPP m=1 value=27f}
C {lab_pin.sym} 50 1850 0 0 {name=lw123 sig_type=std_logic lab=SARP}
C {lab_pin.sym} 50 1910 0 0 {name=lw124 sig_type=std_logic lab=SZPP}
C {capa.sym} 300 1880 0 0 {name=Cwire_SNB_X m=1 value=16f}
C {lab_pin.sym} 300 1850 0 0 {name=lw125 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 300 1910 0 0 {name=lw126 sig_type=std_logic lab=X}
C {capa.sym} 550 1880 0 0 {name=Cwire_SX_SXR m=1 value=27f}
C {lab_pin.sym} 550 1850 0 0 {name=lw127 sig_type=std_logic lab=SX}
C {lab_pin.sym} 550 1910 0 0 {name=lw128 sig_type=std_logic lab=SXR}
C {capa.sym} 800 1880 0 0 {name=Cwire_SX_XREF m=1 value=8f}
C {lab_pin.sym} 800 1850 0 0 {name=lw129 sig_type=std_logic lab=SX}
C {lab_pin.sym} 800 1910 0 0 {name=lw130 sig_type=std_logic lab=XREF}
C {capa.sym} 1050 1880 0 0 {name=Cwire_SXR_X m=1 value=8f}
C {lab_pin.sym} 1050 1850 0 0 {name=lw131 sig_type=std_logic lab=SXR}
C {lab_pin.sym} 1050 1910 0 0 {name=lw132 sig_type=std_logic lab=X}
C {capa.sym} 1300 1880 0 0 {name=Cwire_SZNN_SZPN m=1 value=30f}
C {lab_pin.sym} 1300 1850 0 0 {name=lw133 sig_type=std_logic lab=SZNN}
C {lab_pin.sym} 1300 1910 0 0 {name=lw134 sig_type=std_logic lab=SZPN}
C {capa.sym} 1550 1880 0 0 {name=Cwire_SZNP_SZPP m=1 value=31f}
C {lab_pin.sym} 1550 1850 0 0 {name=lw135 sig_type=std_logic lab=SZNP}
C {lab_pin.sym} 1550 1910 0 0 {name=lw136 sig_type=std_logic lab=SZPP}
C {capa.sym} 1800 1880 0 0 {name=Cwire_X_XREF m=1 value=16f}
C {lab_pin.sym} 1800 1850 0 0 {name=lw137 sig_type=std_logic lab=X}
C {lab_pin.sym} 1800 1910 0 0 {name=lw138 sig_type=std_logic lab=XREF}
