.subckt servo VDD VSS V1P V1N V2P V2N TRIM1 TRIM2 ENDLY IB

* BIAS
* bias tree sinks 5 uA here
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* about 0.1 uA for each pair
XMTI TI IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMTQ TQ IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* HOLD PAIRS
* Until the delayed enable each COA sits in its own output's hold, and its output shows its own
* offset: V1 that of COA1 and V2 that of COA2, the other way round from the running core, where
* V1 shows COA2's and V2 COA1's. A second pair for each trim, fed from the other channel's core
* nodes and biased only during the hold, nulls each COA against its own output. Offsets of
* 1 uA at the input drive a COA to its output limit, so these pairs see about 0.2 V and steer
* fully: 1.5 uA through the one-fifth mirrors slews the trims about 35 mV/us, so trims of
* 200 mV are reached within the hold. The long running pairs could not carry more than about
* 0.1 uA at a 0.2 V input.
XMSW FS ENDLY VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* 1.5 uA each, fifteen times the running tail
XMTIH THI IB FS VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=7.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMTQH THQ IB FS VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=7.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* short and wide, in weak inversion at 0.75 uA, so 0.2 V steers them fully; polarity chosen so
* that each hold loop is negative feedback (COA2's trim from V2, COA1's from V1)
XMHI1 DIL V2N THI VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMHI2 DIR V2P THI VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMHQ1 DQL V1N THQ VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMHQ2 DQR V1P THQ VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* PREFILTER I
* 500 kohm a side and 1 pF across put a pole near 160 kHz, so the servo loop gain at the
* oscillation frequency is about 0.003 and the loads stay under 2% of the quads'
XRI1 V1P FI1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=250 mult=1 m=1
XRI2 FI1 FIP VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=250 mult=1 m=1
XRI3 V1N FI2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=250 mult=1 m=1
XRI4 FI2 FIN VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=250 mult=1 m=1
XCFI FIP FIN sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1

* PAIR I
* long and narrow, so the pair stays linear over about 0.3 V and the trim node slews
* about 3 mV/us with a loop crossover near 8 kHz at VTUNE = 1.0 V
XMI1 DIL FIP TI VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI2 DIR FIN TI VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* one-fifth mirrors, finger for finger, set the integrator's gain; L = 16 keeps the
* drain-voltage error of these weak-inversion mirrors near 10%, about 15 mV at the input
XMI3 DIL DIL VSS VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=2.5 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI4 TRIM2 DIL VSS VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI5 DIR DIR VSS VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=2.5 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI6 MI DIR VSS VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI7 MI MI VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI8 TRIM2 MI VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* PREFILTER Q
XRQ1 V2N FQ1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=250 mult=1 m=1
XRQ2 FQ1 FQP VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=250 mult=1 m=1
XRQ3 V2P FQ2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=250 mult=1 m=1
XRQ4 FQ2 FQN VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=250 mult=1 m=1
XCFQ FQP FQN sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1

* PAIR Q
XMQ1 DQL FQP TQ VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMQ2 DQR FQN TQ VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMQ3 DQL DQL VSS VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=2.5 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMQ4 TRIM1 DQL VSS VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMQ5 DQR DQR VSS VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=2.5 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMQ6 MQ DQR VSS VSS sky130_fd_pr__nfet_01v8_lvt L=16 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMQ7 MQ MQ VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMQ8 TRIM1 MQ VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* WIRE LOADS
* written by tools/wireloads.py (make wireloads) from the drawn core's extraction: the
* estimated wire loads of the schematic, kept out of LVS; generated, not typed
Cwire_DIL DIL VSS 70f
Cwire_DIR DIR VSS 67f
Cwire_DQL DQL VSS 72f
Cwire_DQR DQR VSS 68f
Cwire_FI1 FI1 VSS 11f
Cwire_FI2 FI2 VSS 11f
Cwire_FIN FIN VSS 39f
Cwire_FIP FIP VSS 32f
Cwire_FQ1 FQ1 VSS 10f
Cwire_FQ2 FQ2 VSS 15f
Cwire_FQN FQN VSS 33f
Cwire_FQP FQP VSS 27f
Cwire_FS FS VSS 34f
Cwire_MI MI VSS 36f
Cwire_MQ MQ VSS 44f
Cwire_THI THI VSS 16f
Cwire_THQ THQ VSS 21f
Cwire_TI TI VSS 15f
Cwire_TQ TQ VSS 18f
Cwire_DIL_DIR DIL DIR 32f
Cwire_DIL_FQN DIL FQN 7f
Cwire_DIL_THQ DIL THQ 15f
Cwire_DIL_V2N DIL V2N 14f
Cwire_DIR_MI DIR MI 8f
Cwire_DIR_TRIM2 DIR TRIM2 10f
Cwire_DIR_V2N DIR V2N 14f
Cwire_DIR_V2P DIR V2P 14f
Cwire_DQL_DQR DQL DQR 33f
Cwire_DQL_MI DQL MI 8f
Cwire_DQL_V1N DQL V1N 14f
Cwire_DQL_V2P DQL V2P 13f
Cwire_DQR_MQ DQR MQ 8f
Cwire_DQR_TRIM1 DQR TRIM1 10f
Cwire_DQR_V1N DQR V1N 13f
Cwire_DQR_V1P DQR V1P 14f
Cwire_ENDLY_FS ENDLY FS 18f
Cwire_ENDLY_THI ENDLY THI 17f
Cwire_FI1_FIP FI1 FIP 21f
Cwire_FI1_V1P FI1 V1P 20f
Cwire_FI2_FIN FI2 FIN 16f
Cwire_FI2_V1N FI2 V1N 15f
Cwire_FIN_FIP FIN FIP 58f
Cwire_FIN_FQP FIN FQP 12f
Cwire_FIN_V2N FIN V2N 11f
Cwire_FIP_V1N FIP V1N 17f
Cwire_FIP_V1P FIP V1P 11f
Cwire_FQ1_FQP FQ1 FQP 11f
Cwire_FQ1_V2N FQ1 V2N 9f
Cwire_FQ2_FQN FQ2 FQN 6f
Cwire_FQN_FQP FQN FQP 55f
Cwire_FQN_MI FQN MI 8f
Cwire_FQP_V2P FQP V2P 7f
Cwire_FS_THI FS THI 22f
Cwire_FS_TQ FS TQ 25f
Cwire_IB_TI IB TI 20f
Cwire_MI_TRIM2 MI TRIM2 15f
Cwire_MQ_TI MQ TI 7f
Cwire_MQ_TRIM1 MQ TRIM1 12f
Cwire_THI_THQ THI THQ 38f
Cwire_THQ_TI THQ TI 13f
Cwire_TI_TQ TI TQ 36f
.ends
