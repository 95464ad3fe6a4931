.subckt coa VDD VSS P N OP ON VCM IB1 IB2 IB3 IB4 TRIM RST

* INPUT CONVEYORS
* The second follower of each input conveyor drives only its own sink (XR1, XR2) and carries the
* static current that balances G. YB, from the replica loop in the common-mode cell, holds P and
* N at VCM. The spare Z outputs go to VDD.
XD1 VDD VSS YB P VDD G XR1 YB IB1 doccii
XD2 VDD VSS TRIM N G VDD XR2 YB IB2 doccii

* OFFSET TRIM
* The core servo integrates onto XCT (about 6 pF), so TRIM rides on YB and moves N by the trim
* alone. At VTUNE = 0.4 V the quads raise the servo loop gain about four times, and 3 pF let
* the servo and the core fall into a relaxation cycle at ff_cold.
* RST empties XCT while EN is low, so a power-up starts with no trim.
* four 27 um units, as drawn (the kit's MIM is at most 30 um a side)
XCT TRIMC YB sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=4 m=4
* About 100 kohm in series with XCT gives the servo's hold loop a proportional part. That loop
* is the servo's integrator around the COA's own integrator; on the drawn core its wiring lagged
* it into a limit cycle of 0.2 V on V1 and V2 at VTUNE = 0.4 V (tt), which left the core out of
* the triode window at the release. With the zero near 270 kHz the hold settles within 6 us
* (hand runs of the osc deck on the extracted core, 50 and 200 kohm bracketing it). In the running
* servo the zero lies far above its 8 kHz crossover.
XRT TRIM TRIMC VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=108 mult=1 m=1
XMRT TRIM RST YB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* OUTPUT CONVEYOR
* G against YB across the degeneration resistor, so OP and ON come from mirror-image halves and
* X3 and X3R sit at VCM like P and N
XD3 VDD VSS G X3 OP ON X3R YB IB3 doccii
* 12 kohm and the two followers give about 0.2 mS from G to each output
XRD X3 X3R VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=12 mult=1 m=1

* COMPENSATION
* 5 kohm and 1 pF put a zero near 28 MHz on the gain node
XRZ G GZ VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=5 mult=1 m=1
XCC GZ VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1

* COMMON MODE
* REF is the output common mode as the cmfb senses it
XCM VDD VSS OP ON VCM YB REF IB4 cmfb

* WIRE LOADS
* written by tools/wireloads.py (make wireloads) from the drawn core's extraction: the
* estimated wire loads of the schematic, kept out of LVS; generated, not typed
Cwire_G G VSS 331f
Cwire_GZ GZ VSS 73f
Cwire_REF REF VSS 29f
Cwire_TRIMC TRIMC VSS 25f
Cwire_X3 X3 VSS 67f
Cwire_X3R X3R VSS 78f
Cwire_YB YB VSS 317f
Cwire_G_GZ G GZ 15f
Cwire_G_N G N 6f
Cwire_G_X3 G X3 16f
Cwire_G_YB G YB 22f
Cwire_GZ_TRIMC GZ TRIMC 9f
Cwire_GZ_X3R GZ X3R 6f
Cwire_IB1_YB IB1 YB 8f
Cwire_IB2_YB IB2 YB 8f
Cwire_IB3_YB IB3 YB 8f
Cwire_ON_REF ON REF 19f
Cwire_ON_YB ON YB 5f
Cwire_OP_REF OP REF 19f
Cwire_P_YB P YB 5f
Cwire_REF_YB REF YB 9f
Cwire_RST_X3 RST X3 18f
Cwire_RST_YB RST YB 48f
Cwire_TRIM_YB TRIM YB 29f
Cwire_TRIMC_YB TRIMC YB 259f
Cwire_X3_X3R X3 X3R 42f
Cwire_X3R_YB X3R YB 6f
.ends
