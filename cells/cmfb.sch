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
T {WIRE LOADS: written by tools/wireloads.py (make wireloads) from the drawn core's extraction,
the estimated wire loads of the schematic, kept out of LVS; generated, not drawn by hand} -200 480 0 0 0.4 0.4 {}
C {capa.sym} -200 680 0 0 {name=Cwire_AM m=1 value=20f}
C {lab_pin.sym} -200 650 0 0 {name=lw1 sig_type=std_logic lab=AM}
C {lab_pin.sym} -200 710 0 0 {name=lw2 sig_type=std_logic lab=VSS}
C {capa.sym} 50 680 0 0 {name=Cwire_AT m=1 value=25f}
C {lab_pin.sym} 50 650 0 0 {name=lw3 sig_type=std_logic lab=AT}
C {lab_pin.sym} 50 710 0 0 {name=lw4 sig_type=std_logic lab=VSS}
C {capa.sym} 300 680 0 0 {name=Cwire_C m=1 value=30f}
C {lab_pin.sym} 300 650 0 0 {name=lw5 sig_type=std_logic lab=C}
C {lab_pin.sym} 300 710 0 0 {name=lw6 sig_type=std_logic lab=VSS}
C {capa.sym} 550 680 0 0 {name=Cwire_CZ m=1 value=94f}
C {lab_pin.sym} 550 650 0 0 {name=lw7 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 550 710 0 0 {name=lw8 sig_type=std_logic lab=VSS}
C {capa.sym} 800 680 0 0 {name=Cwire_RD m=1 value=12f}
C {lab_pin.sym} 800 650 0 0 {name=lw9 sig_type=std_logic lab=RD}
C {lab_pin.sym} 800 710 0 0 {name=lw10 sig_type=std_logic lab=VSS}
C {capa.sym} 1050 680 0 0 {name=Cwire_RN m=1 value=15f}
C {lab_pin.sym} 1050 650 0 0 {name=lw11 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1050 710 0 0 {name=lw12 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 680 0 0 {name=Cwire_RS m=1 value=42f}
C {lab_pin.sym} 1300 650 0 0 {name=lw13 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1300 710 0 0 {name=lw14 sig_type=std_logic lab=VSS}
C {capa.sym} 1550 680 0 0 {name=Cwire_RX m=1 value=33f}
C {lab_pin.sym} 1550 650 0 0 {name=lw15 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1550 710 0 0 {name=lw16 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 680 0 0 {name=Cwire_S m=1 value=23f}
C {lab_pin.sym} 1800 650 0 0 {name=lw17 sig_type=std_logic lab=S}
C {lab_pin.sym} 1800 710 0 0 {name=lw18 sig_type=std_logic lab=VSS}
C {capa.sym} 2050 680 0 0 {name=Cwire_T m=1 value=60f}
C {lab_pin.sym} 2050 650 0 0 {name=lw19 sig_type=std_logic lab=T}
C {lab_pin.sym} 2050 710 0 0 {name=lw20 sig_type=std_logic lab=VSS}
C {capa.sym} -200 880 0 0 {name=Cwire_AM_RX m=1 value=14f}
C {lab_pin.sym} -200 850 0 0 {name=lw21 sig_type=std_logic lab=AM}
C {lab_pin.sym} -200 910 0 0 {name=lw22 sig_type=std_logic lab=RX}
C {capa.sym} 50 880 0 0 {name=Cwire_AM_YB m=1 value=10f}
C {lab_pin.sym} 50 850 0 0 {name=lw23 sig_type=std_logic lab=AM}
C {lab_pin.sym} 50 910 0 0 {name=lw24 sig_type=std_logic lab=YB}
C {capa.sym} 300 880 0 0 {name=Cwire_AT_RX m=1 value=6f}
C {lab_pin.sym} 300 850 0 0 {name=lw25 sig_type=std_logic lab=AT}
C {lab_pin.sym} 300 910 0 0 {name=lw26 sig_type=std_logic lab=RX}
C {capa.sym} 550 880 0 0 {name=Cwire_C_CZ m=1 value=9f}
C {lab_pin.sym} 550 850 0 0 {name=lw27 sig_type=std_logic lab=C}
C {lab_pin.sym} 550 910 0 0 {name=lw28 sig_type=std_logic lab=CZ}
C {capa.sym} 800 880 0 0 {name=Cwire_C_ON m=1 value=13f}
C {lab_pin.sym} 800 850 0 0 {name=lw29 sig_type=std_logic lab=C}
C {lab_pin.sym} 800 910 0 0 {name=lw30 sig_type=std_logic lab=ON}
C {capa.sym} 1050 880 0 0 {name=Cwire_C_OP m=1 value=15f}
C {lab_pin.sym} 1050 850 0 0 {name=lw31 sig_type=std_logic lab=C}
C {lab_pin.sym} 1050 910 0 0 {name=lw32 sig_type=std_logic lab=OP}
C {capa.sym} 1300 880 0 0 {name=Cwire_C_REF m=1 value=11f}
C {lab_pin.sym} 1300 850 0 0 {name=lw33 sig_type=std_logic lab=C}
C {lab_pin.sym} 1300 910 0 0 {name=lw34 sig_type=std_logic lab=REF}
C {capa.sym} 1550 880 0 0 {name=Cwire_C_S m=1 value=19f}
C {lab_pin.sym} 1550 850 0 0 {name=lw35 sig_type=std_logic lab=C}
C {lab_pin.sym} 1550 910 0 0 {name=lw36 sig_type=std_logic lab=S}
C {capa.sym} 1800 880 0 0 {name=Cwire_C_VCM m=1 value=12f}
C {lab_pin.sym} 1800 850 0 0 {name=lw37 sig_type=std_logic lab=C}
C {lab_pin.sym} 1800 910 0 0 {name=lw38 sig_type=std_logic lab=VCM}
C {capa.sym} 2050 880 0 0 {name=Cwire_IB_T m=1 value=19f}
C {lab_pin.sym} 2050 850 0 0 {name=lw39 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2050 910 0 0 {name=lw40 sig_type=std_logic lab=T}
C {capa.sym} -200 1080 0 0 {name=Cwire_ON_RD m=1 value=11f}
C {lab_pin.sym} -200 1050 0 0 {name=lw41 sig_type=std_logic lab=ON}
C {lab_pin.sym} -200 1110 0 0 {name=lw42 sig_type=std_logic lab=RD}
C {capa.sym} 50 1080 0 0 {name=Cwire_RD_RN m=1 value=7f}
C {lab_pin.sym} 50 1050 0 0 {name=lw43 sig_type=std_logic lab=RD}
C {lab_pin.sym} 50 1110 0 0 {name=lw44 sig_type=std_logic lab=RN}
C {capa.sym} 300 1080 0 0 {name=Cwire_RD_RS m=1 value=16f}
C {lab_pin.sym} 300 1050 0 0 {name=lw45 sig_type=std_logic lab=RD}
C {lab_pin.sym} 300 1110 0 0 {name=lw46 sig_type=std_logic lab=RS}
C {capa.sym} 550 1080 0 0 {name=Cwire_REF_S m=1 value=14f}
C {lab_pin.sym} 550 1050 0 0 {name=lw47 sig_type=std_logic lab=REF}
C {lab_pin.sym} 550 1110 0 0 {name=lw48 sig_type=std_logic lab=S}
C {capa.sym} 800 1080 0 0 {name=Cwire_RN_RS m=1 value=12f}
C {lab_pin.sym} 800 1050 0 0 {name=lw49 sig_type=std_logic lab=RN}
C {lab_pin.sym} 800 1110 0 0 {name=lw50 sig_type=std_logic lab=RS}
C {capa.sym} 1050 1080 0 0 {name=Cwire_RN_RX m=1 value=16f}
C {lab_pin.sym} 1050 1050 0 0 {name=lw51 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1050 1110 0 0 {name=lw52 sig_type=std_logic lab=RX}
C {capa.sym} 1300 1080 0 0 {name=Cwire_S_T m=1 value=14f}
C {lab_pin.sym} 1300 1050 0 0 {name=lw53 sig_type=std_logic lab=S}
C {lab_pin.sym} 1300 1110 0 0 {name=lw54 sig_type=std_logic lab=T}
