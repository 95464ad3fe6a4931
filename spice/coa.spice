.subckt coa VDD VSS P N OP ON VCM IB1 IB2 IB3 IB4

* INPUT CONVEYORS
* XREF tied to X and YREF tied to Y leave the degeneration resistor and the compensation
* capacitor of the input conveyors without current. YB, from the replica loop in the
* common-mode cell, holds P and N at VCM. The spare Z outputs go to VDD, because into OP and
* ON they would turn common-mode input current into differential output.
XD1 VDD VSS YB P VDD G P YB IB1 doccii
XD2 VDD VSS YB N G VDD N YB IB2 doccii

* OUTPUT CONVEYOR
XD3 VDD VSS G X3 OP ON REF VSS IB3 doccii

* COMMON MODE AND REFERENCE
XCM VDD VSS OP ON VCM YB REF IB4 cmfb
.ends
