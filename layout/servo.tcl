# servo: the core's slow differential offset servo (cells/servo.cir), drawn by layout/draw.tcl.
# Rows bottom-up: the filter resistors and capacitors, the two NMOS mirror rows (the I channel's,
# then the Q channel's), the PMOS tails, hold pairs and pairs. Each channel's two sides sit in
# turn, finger by finger, as their matching sets the residual offset.
load servo -silent
set rows [list \
    {
        {r XRI1 250 10 V1P FI1} {r XRI2 250 10 FI1 FIP} {r XRI3 250 10 V1N FI2} {r XRI4 250 10 FI2 FIN}
        {c XCFI 22.4 22.4 1 FIP FIN}
        {r XRQ1 250 10 V2N FQ1} {r XRQ2 250 10 FQ1 FQP} {r XRQ3 250 10 V2P FQ2} {r XRQ4 250 10 FQ2 FQN}
        {c XCFQ 22.4 22.4 1 FQP FQN}
    } \
    [concat \
        [alt {m XMI3 n 2.5 16 5 DIL DIL VSS VSS} {m XMI5 n 2.5 16 5 DIR DIR VSS VSS}] \
        {{m XMI4 n 0.5 16 1 TRIM2 DIL VSS VSS} {m XMI6 n 0.5 16 1 MI DIR VSS VSS}}] \
    [concat \
        [alt {m XMQ3 n 2.5 16 5 DQL DQL VSS VSS} {m XMQ5 n 2.5 16 5 DQR DQR VSS VSS}] \
        {{m XMQ4 n 0.5 16 1 TRIM1 DQL VSS VSS} {m XMQ6 n 0.5 16 1 MQ DQR VSS VSS}}] \
    {
        {m XMB p 5 4 5 IB IB VDD VDD}
        {m XMTI p 0.5 20 1 TI IB VDD VDD} {m XMTQ p 0.5 20 1 TQ IB VDD VDD}
        {m XMSW p18 1 0.5 1 FS ENDLY VDD VDD}
        {m XMTIH p 7.5 20 1 THI IB FS VDD} {m XMTQH p 7.5 20 1 THQ IB FS VDD}
        {m XMHI1 p 4 1 1 DIL V2N THI VDD} {m XMHI2 p 4 1 1 DIR V2P THI VDD}
        {m XMHQ1 p 4 1 1 DQL V1N THQ VDD} {m XMHQ2 p 4 1 1 DQR V1P THQ VDD}
        {m XMI1 p 0.42 20 1 DIL FIP TI VDD} {m XMI2 p 0.42 20 1 DIR FIN TI VDD}
        {m XMQ1 p 0.42 20 1 DQL FQP TQ VDD} {m XMQ2 p 0.42 20 1 DQR FQN TQ VDD}
        {m XMI7 p 0.5 16 1 MI MI VDD VDD} {m XMI8 p 0.5 16 1 TRIM2 MI VDD VDD}
        {m XMQ7 p 0.5 16 1 MQ MQ VDD VDD} {m XMQ8 p 0.5 16 1 TRIM1 MQ VDD VDD}
    }]
set size [block $rows {VDD VSS V1P V1N V2P V2N TRIM1 TRIM2 ENDLY IB FI1 FIP FI2 FIN FQ1 FQP
    FQ2 FQN DIL DIR MI DQL DQR MQ TI TQ FS THI THQ}]
