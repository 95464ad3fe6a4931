.subckt tune VDD VSS VTUNE VCM VC1 VC2 VPRE IB

* BIAS
* 5 uA reference, V(IB) about VDD - 0.65 V
XMP0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* 2 uA tails and loads
XMP1 T1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP2 T2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3 T3 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP4 VC1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP5 VC2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* AP DRIVER
* Vx = AP - VCM = VCM / 5; each mV of offset moves Gd by 1%
XMA1 A1D FB T1 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMA2 A1O VCM T1 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* short loads keep the mirror pole above the loop crossover
XMA3 A1D A1D VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMA4 A1O A1D VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* 12 uA, above the largest load (ff_cold, VTUNE = 1.6 V)
XMA5 AP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=24 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* shunt takes the rest and the 10 uA that the VC2, preset and hold replicas return
XMA6 AP A1O VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCA1 A1O VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
* 2 uA divider of six equal segments
XRA1 AP FB VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XRA2 FB FB1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XRA3 FB1 FB2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XRA4 FB2 FB3 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XRA5 FB3 FB4 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XRA6 FB4 VSS VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
* cancels the pole of the tap against the gates of XMA1
XCA2 AP FB sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Cwire_AP AP VSS 5f
Cwire_FB FB VSS 3f
Cwire_A1O A1O VSS 3f

* REPLICA QUAD
* AN on N, so only the VC1 device (AP to P) and the VC2 device (AP to N) conduct, both at Vds = Vx
XQ AP N P N VC1 VC2 VSS quad
Cwire_P P VSS 5f
Cwire_N N VSS 5f

* P CLAMP
XMB1 A2D P T2 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB2 A2O VCM T2 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB3 A2D A2D VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB4 A2O A2D VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCB1 A2O VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
* sinks I1 from P and copies it into N, so N sums I3 + Iref - I1
XMB5 P A2O VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB6 N A2O VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Cwire_A2O A2O VSS 3f

* TUNING CURRENT
* Rt of 11 segments sets G = (VTUNE - V0) / (Rt Vx): 0.42, 1 and 1.58 times G(1.0 V) at 0.4, 1.0
* and 1.6 V (tt). Centred so that fast transistors with high passives reach 1.278 MHz at 1.6 V
* (85 C) and slow ones with low passives stay at 0.768 MHz at 0.4 V (85 C), against 1.25 and 0.8
* (ends bench at the passive crossings, extracted core)
XRT1 VTUNE RT1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=46.5 mult=1 m=1
XRT2 RT1 RT2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=46.5 mult=1 m=1
XRT3 RT2 RT3 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=46.5 mult=1 m=1
XRT4 RT3 RT4 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=46.5 mult=1 m=1
XRT5 RT4 RT5 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=46.5 mult=1 m=1
XRT6 RT5 RT6 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=46.5 mult=1 m=1
XRT7 RT6 RT7 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=46.5 mult=1 m=1
XRT8 RT7 RT8 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=46.5 mult=1 m=1
XRT9 RT8 RT9 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=46.5 mult=1 m=1
XRT10 RT9 RT10 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=46.5 mult=1 m=1
XRT11 RT10 N VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=46.5 mult=1 m=1
* Ru feeds Vx / Ru into N, so V0 = VCM (1 - Rt / (5 Ru)): Ru of Rt / 5 puts the zero of the law
* near ground (-0.03 V fitted at tt), which spreads G further over VTUNE than Rt / 5.4 did
XRU1 AP RU1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=34.15 mult=1 m=1
XRU2 RU1 RU2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=34.15 mult=1 m=1
XRU3 RU2 N VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=34.15 mult=1 m=1

* VC1 INTEGRATOR
* an offset between N and P moves Gd by about 4% per mV, so the pair is large
XMC1 A3D P T3 VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMC2 A3O N T3 VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* long loads run at low gm, so their share of the offset is small
XMC3 A3D A3D VSS VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMC4 A3O A3D VSS VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMC5 VC1 A3O VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRC1 A3O A3Z VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=40 mult=1 m=1
XCC1 A3Z VC1 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XCC2 VC1 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Cwire_A3O A3O VSS 3f

* VC2 REPLICA
* four quad devices at 1 uA each sit on AP = VCM + Vx, so VC2 = VCM + Vx + Vgs follows the corner
XMR1 VC2D VC2 AP VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR2 VC2D VC2 AP VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR3 VC2D VC2 AP VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR4 VC2D VC2 AP VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* drains 40 mV below the gates
XRR1 VC2 VC2D VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=10 mult=1 m=1
* 2 pF keeps the replica loop near 2.7 MHz, below the AP driver, which otherwise loses its margin
XCR1 VC2 VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* PRESET REPLICA
* The agc charges its 15 pF integrator from VPRE until the delayed enable. VPRE has a branch of its
* own, because on the VC2 node that charge held VC2 back for 8 us and VC1 chased it in a limit cycle.
XMP6 VPG IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR5 VPRE VPG AP VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR6 VPRE VPG AP VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR7 VPRE VPG AP VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR8 VPRE VPG AP VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* d = 4 uA x 2.5 kohm. 40 mV grew the start-up burst to 2.6 times the swing, and once the
* all-pass gain of 9/8 lowered the G4 that oscillation needs, 20 mV took a core node 171 mV
* from VCM at ff_cold (10 mV: 140 mV)
XRR2 VPG VPRE VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=2.5 mult=1 m=1
XCR2 VPRE VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
Cwire_VC2D VC2D VSS 3f
Cwire_VPG VPG VSS 3f

* START-UP HOLD
* The VC1 integrator output is held low until the VC2 replica regulates, and VC1 meanwhile rises on
* XMP4. Released earlier, VC1 falls towards a VC2 that is still rising and overshoots below it.
* Holding VC1 up instead of the integrator lets the integrator wind up, and VC1 then chatters.
* replica device of twice the width sinks 2 uA against 0.5 uA once VC2 regulates
XMH1 UNREG VC2 AP VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMH2 UNREG IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* two inverters to HOLD; the first pulls up with UNREG only about 1 V below VDD, so its PMOS is
* low-Vt and wide against a pull-down of 1 to 2 uA from IB. L = 8, because the kit's bin above it
* has no operating point at ss.
XMH3 RUN UNREG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMH4 RUN IB VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMH5 HOLD RUN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMH6 HOLD RUN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* standard Vt, so the open switch leaks nothing into the integrator
XMH7 A3O HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Cwire_UNREG UNREG VSS 3f
Cwire_RUN RUN VSS 3f
Cwire_HOLD HOLD VSS 3f
.ends
