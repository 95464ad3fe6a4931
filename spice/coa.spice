.subckt coa VDD VSS P N OP ON VCM IB1 IB2 IB3 IB4
* INPUT CONVEYORS
* The spare outputs feed OP and ON. They carry the input conveyors' divider current, which
* cancels that of the output conveyor and centres the gain node G on VCM.
XD1 VDD VSS VCM P ON G IB1 doccii
XD2 VDD VSS VCM N G OP IB2 doccii

* OUTPUT CONVEYOR
* X3 is left open on purpose: the divider inside the cell is the degeneration.
XD3 VDD VSS G X3 OP ON IB3 doccii

* COMMON MODE
XCM VDD VSS OP ON VCM IB4 cmfb
.ends
