# cmfb: the COA's common-mode loop and its YB replica (cells/cmfb.sch), drawn by layout/draw.tcl.
# Three rows: the PMOS sources and pairs, the NMOS sinks and mirrors, then the sense divider and
# the capacitors. The two injection sources and the two sinks sit side by side, finger for finger
# in turn, so both outputs see the same gradients.
load cmfb -silent
set rows {
    {
        {m XMB  p 2.5 1 5 IB IB VDD VDD}
        {m XMT  p 4 1 8 T IB VDD VDD}
        {m XMS1 p 8 1 4 S REF T T}
        {m XMS2 p 8 1 4 C VCM T T}
        {m XMIP_a p 2 1 4 OP IB VDD VDD}
        {m XMIN_a p 2 1 4 ON IB VDD VDD}
        {m XMIP_b p 2 1 4 OP IB VDD VDD}
        {m XMIN_b p 2 1 4 ON IB VDD VDD}
        {m XMRB p 1 1 2 RS IB VDD VDD}
        {m XMRS p 13 1 2 VSS YB RS RS}
        {m XMRD p 1 0.35 1 RD RD VDD VDD}
        {m XMRI p 0.5 1 1 RN IB VDD VDD}
        {m XMAT p 1 1 2 AT IB VDD VDD}
        {m XMA  p 2 1 2 YB RX AT AT}
        {m XMV  p 2 1 2 AM VCM AT AT}
    }
    {
        {m XMSD n 2 1 2 S S VSS VSS}
        {m XMSO n 2 1 2 C S VSS VSS}
        {m XMKP n 4 0.5 4 OP C VSS VSS}
        {m XMKN n 4 0.5 4 ON C VSS VSS}
        {m XMRF n 2 0.25 1 RD RS RX VSS}
        {m XMRN n 1.5 2 1 RN RN VSS VSS}
        {m XMRK n 3 2 2 RX RN VSS VSS}
        {m XMAM n 1 2 1 AM AM VSS VSS}
        {m XMAO n 1 2 1 YB AM VSS VSS}
    }
    {
        {r XRSP 200 8 OP REF}
        {r XRSN 200 8 ON REF}
        {r XRZ 25 1 C CZ}
        {c XCSP 7 7 1 OP REF}
        {c XCSN 7 7 1 ON REF}
        {c XCZ 23 23 1 CZ VSS}
        {c XCY 20 20 1 YB VSS}
    }
}
set size [block $rows {VDD VSS OP ON VCM YB REF IB T S C RS RD RN RX AT AM CZ}]
