.subckt coa VDD VSS P N OP ON VCM IB1 IB2 IB3 IB4 TRIM RST

* INPUT CONVEYORS
* XREF tied to X and YREF tied to Y leave the degeneration resistor and the compensation
* capacitor of the input conveyors without current. YB, from the replica loop in the
* common-mode cell, holds P and N at VCM. The spare Z outputs go to VDD, because into OP and
* ON they would turn common-mode input current into differential output.
XD1 VDD VSS YB P VDD G P YB IB1 doccii
XD2 VDD VSS TRIM N G VDD N TRIM IB2 doccii

* OFFSET TRIM
* The core servo integrates onto XCT (about 6 pF), so TRIM rides on YB and moves N by the trim
* alone. At VTUNE = 0.4 V the quads raise the servo loop gain about four times, and 3 pF let
* the servo and the core fall into a relaxation cycle at ff_cold.
* RST empties XCT while EN is low, so a power-up starts with no trim.
XCT TRIM YB sky130_fd_pr__cap_mim_m3_1 W=54 L=54 MF=1 m=1
XMRT TRIM RST YB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* OUTPUT CONVEYOR
XD3 VDD VSS G X3 OP ON REF VSS IB3 doccii

* COMMON MODE AND REFERENCE
XCM VDD VSS OP ON VCM YB REF IB4 cmfb
.ends
