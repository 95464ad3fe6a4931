v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by hand in xschem. This schematic is the source of the cell.} -200 -720 0 0 0.5 0.5 {}
T {BIAS} -200 -640 0 0 0.4 0.4 {}
T {SENSE AND INJECTION} 200 -640 0 0 0.4 0.4 {}
T {AMPLIFIER} 1400 -640 0 0 0.4 0.4 {}
T {REPLICA FOLLOWER} 2100 -640 0 0 0.4 0.4 {}
T {REPLICA LOOP} 2850 -640 0 0 0.4 0.4 {}
T {8 uA a side sourced, the sinks
take it back under the loop} 340 -545 0 0 0.2 0.2 {}
T {200 kohm a side loads each output
with only 5 uS, 100 fF keeps the
divider flat past the crossover} 420 -35 0 0 0.2 0.2 {}
T {short sinks keep the
gate load on C small} 340 195 0 0 0.2 0.2 {}
T {8 uA tail, pair in
weak inversion} 1490 -545 0 0 0.2 0.2 {}
T {25 kohm puts the loop's zero
near 6 MHz, C integrates
only below it} 1990 -130 0 0 0.2 0.2 {}
T {a quarter-width copy of the DOCCII
Y-to-X path at the same densities} 2190 -545 0 0 0.2 0.2 {}
T {0.8 pF makes YB the dominant
pole of the replica loop} 3240 -20 0 0 0.2 0.2 {}
N -200 -560 2920 -560 {lab=VDD}
N -200 280 3170 280 {lab=VSS}
N -200 -350 20 -350 {lab=IB}
N 20 -350 2880 -350 {lab=IB}
C {iopin.sym} -200 -560 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 280 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 -350 0 1 {name=p3 lab=IB}
N 20 -430 20 -560 {lab=VDD}
N 280 -430 280 -560 {lab=VDD}
N 1220 -430 1220 -560 {lab=VDD}
N 1470 -430 1470 -560 {lab=VDD}
N 2170 -430 2170 -560 {lab=VDD}
N 2370 -430 2370 -560 {lab=VDD}
N 2620 -430 2620 -560 {lab=VDD}
N 2920 -430 2920 -560 {lab=VDD}
N 280 170 280 280 {lab=VSS}
N 1220 170 1220 280 {lab=VSS}
N 1470 170 1470 280 {lab=VSS}
N 1770 170 1770 280 {lab=VSS}
N 2170 170 2170 280 {lab=VSS}
N 2620 170 2620 280 {lab=VSS}
N 2920 170 2920 280 {lab=VSS}
N 3170 170 3170 280 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -400 0 0 {name=MB L=1 W=2.5 nf=5 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N -20 -400 -20 -370 {lab=IB}
N -20 -370 20 -370 {lab=IB}
N 20 -370 20 -350 {lab=IB}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 -400 0 1 {name=MIP L=1 W=4 nf=8 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 320 -400 320 -350 {lab=IB}
N 280 -370 280 110 {lab=OP}
C {iopin.sym} 180 -200 0 1 {name=p4 lab=OP}
N 180 -200 280 -200 {lab=OP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 140 0 1 {name=MKP L=0.5 W=4 nf=4 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 320 140 320 60 {lab=C}
N 280 -60 620 -60 {lab=OP}
N 420 -110 420 -60 {lab=OP}
N 620 -110 620 -60 {lab=OP}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -140 0 0 {name=RSP L=200 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 400 -140 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -140 2 1 {name=CSP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 420 -170 420 -220 {lab=REF}
N 620 -170 620 -220 {lab=REF}
N 870 -170 870 -220 {lab=REF}
N 1070 -170 1070 -220 {lab=REF}
N 420 -220 1070 -220 {lab=REF}
C {sky130_fd_pr/res_high_po_0p35.sym} 870 -140 0 0 {name=RSN L=200 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 850 -140 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1070 -140 2 1 {name=CSN W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 870 -110 870 -60 {lab=ON}
N 1070 -110 1070 -60 {lab=ON}
N 870 -60 1220 -60 {lab=ON}
N 520 -220 520 -280 {lab=REF}
N 520 -280 430 -280 {lab=REF}
C {iopin.sym} 430 -280 0 1 {name=p5 lab=REF}
C {capa.sym} 745 -190 0 0 {name=Cwire_REF m=1 value=5f}
C {lab_pin.sym} 745 -160 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 1070 -220 1070 -260 {lab=REF}
N 1070 -260 1430 -260 {lab=REF}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 -400 0 0 {name=MIN L=1 W=4 nf=8 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 1180 -400 1180 -350 {lab=IB}
N 1220 -370 1220 110 {lab=ON}
N 1220 -200 1300 -200 {lab=ON}
C {iopin.sym} 1300 -200 0 0 {name=p6 lab=ON}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1200 140 0 0 {name=MKN L=0.5 W=4 nf=4 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 1180 140 1180 60 {lab=C}
N 320 60 1770 60 {lab=C}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1450 -400 0 0 {name=MT L=1 W=4 nf=8 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 1430 -400 1430 -350 {lab=IB}
N 1470 -370 1470 -290 {lab=T}
N 1470 -310 1770 -310 {lab=T}
N 1770 -310 1770 -290 {lab=T}
C {lab_pin.sym} 1620 -310 0 0 {name=l4 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1450 -260 0 0 {name=MS1 L=1 W=8 nf=4 mult=1 body=T model=pfet_01v8_lvt spiceprefix=X}
N 1470 -230 1470 110 {lab=S}
C {lab_pin.sym} 1470 -150 0 1 {name=l5 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1450 140 0 0 {name=MSD L=1 W=2 nf=2 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 1430 140 1430 110 {lab=S}
N 1430 110 1470 110 {lab=S}
N 1470 80 1730 80 {lab=S}
N 1730 80 1730 140 {lab=S}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1750 -260 0 0 {name=MS2 L=1 W=8 nf=4 mult=1 body=T model=pfet_01v8_lvt spiceprefix=X}
C {iopin.sym} 1650 -260 0 1 {name=p7 lab=VCM}
N 1650 -260 1730 -260 {lab=VCM}
N 1770 -230 1770 110 {lab=C}
C {lab_pin.sym} 1770 -150 0 1 {name=l6 sig_type=std_logic lab=C}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1750 140 0 0 {name=MSO L=1 W=2 nf=2 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 1770 -100 1900 -100 {lab=C}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -70 2 1 {name=RZ L=25 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 -70 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 1900 -40 1900 0 {lab=CZ}
C {lab_pin.sym} 1900 -20 0 1 {name=l8 sig_type=std_logic lab=CZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 30 0 0 {name=CZ W=23 L=23 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1900 60 1900 280 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2150 -400 0 0 {name=MRI L=1 W=0.5 nf=1 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 2130 -400 2130 -350 {lab=IB}
N 2170 -370 2170 110 {lab=RN}
C {lab_pin.sym} 2170 -150 0 1 {name=l9 sig_type=std_logic lab=RN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2150 140 0 0 {name=MRN L=2 W=1.5 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 2130 140 2130 110 {lab=RN}
N 2130 110 2170 110 {lab=RN}
N 2170 80 2580 80 {lab=RN}
N 2580 80 2580 140 {lab=RN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2350 -400 0 0 {name=MRB L=1 W=1 nf=2 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 2330 -400 2330 -350 {lab=IB}
N 2370 -370 2370 -230 {lab=RS}
C {lab_pin.sym} 2370 -300 0 1 {name=l10 sig_type=std_logic lab=RS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2350 -200 0 0 {name=MRS L=1 W=13 nf=2 mult=1 body=RS model=pfet_01v8_lvt spiceprefix=X}
N 2370 -170 2370 280 {lab=VSS}
N 2370 -260 2580 -260 {lab=RS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2600 -400 0 0 {name=MRD L=0.35 W=1 nf=1 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 2580 -400 2580 -370 {lab=RD}
N 2580 -370 2620 -370 {lab=RD}
N 2620 -370 2620 -290 {lab=RD}
C {lab_pin.sym} 2620 -310 0 1 {name=l11 sig_type=std_logic lab=RD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2600 -260 0 0 {name=MRF L=0.25 W=2 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 2620 -230 2620 110 {lab=RX}
C {lab_pin.sym} 2620 -150 0 1 {name=l12 sig_type=std_logic lab=RX}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2600 140 0 0 {name=MRK L=2 W=3 nf=2 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 2620 -200 3060 -200 {lab=RX}
N 3060 -200 3060 -260 {lab=RX}
N 3060 -260 3130 -260 {lab=RX}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 -400 0 0 {name=MAT L=1 W=1 nf=2 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
N 2880 -400 2880 -350 {lab=IB}
N 2920 -370 2920 -290 {lab=AT}
N 2920 -310 3170 -310 {lab=AT}
N 3170 -310 3170 -290 {lab=AT}
C {lab_pin.sym} 3040 -310 0 0 {name=l13 sig_type=std_logic lab=AT}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 -260 0 0 {name=MV L=1 W=2 nf=2 mult=1 body=AT model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 -260 0 0 {name=l14 sig_type=std_logic lab=VCM}
N 2920 -230 2920 110 {lab=AM}
C {lab_pin.sym} 2920 -150 0 1 {name=l15 sig_type=std_logic lab=AM}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2900 140 0 0 {name=MAM L=2 W=1 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 2880 140 2880 110 {lab=AM}
N 2880 110 2920 110 {lab=AM}
N 2920 80 3130 80 {lab=AM}
N 3130 80 3130 140 {lab=AM}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3150 -260 0 0 {name=MA L=1 W=2 nf=2 mult=1 body=AT model=pfet_01v8_lvt spiceprefix=X}
N 3170 -230 3170 110 {lab=YB}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3150 140 0 0 {name=MAO L=2 W=1 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
N 3170 -150 3400 -150 {lab=YB}
C {iopin.sym} 3400 -150 0 0 {name=p8 lab=YB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 -120 0 0 {name=CY W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3320 -90 3320 -60 {lab=VSS}
C {lab_pin.sym} 3320 -60 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 3170 -120 2290 -120 {lab=YB}
N 2290 -120 2290 -200 {lab=YB}
N 2290 -200 2330 -200 {lab=YB}
