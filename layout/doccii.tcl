# doccii: the differential-output current conveyor (cells/doccii.cir), drawn once by
# layout/draw.tcl and placed six times in the core.
# Four rows, bottom-up: the NMOS sinks and mirrors of the two outputs, the NMOS followers and
# bias, the PMOS cascodes and level-shift followers, the PMOS diodes and copies.
# Matched sets are interdigitated finger by finger: X with XREF, each diode with its reference
# twin, and ZP's four units with ZN's, so a gradient along a row moves both sides alike.
load doccii -silent
set rows [list \
    [concat \
        [alt {m XMAN n 2 0.25 2 SAN AN VSS VSS} {m XMANR n 2 0.25 2 SANR ANR VSS VSS}] \
        [alt {m XMZPN1 n 2 0.25 2 SZPN ANR VSS VSS} {m XMZNN1 n 2 0.25 2 SZNN AN VSS VSS} \
             {m XMZPN2 n 2 0.25 2 SZPN ANR VSS VSS} {m XMZNN2 n 2 0.25 2 SZNN AN VSS VSS} \
             {m XMZPN3 n 2 0.25 2 SZPN ANR VSS VSS} {m XMZNN3 n 2 0.25 2 SZNN AN VSS VSS} \
             {m XMZPN4 n 2 0.25 2 SZPN ANR VSS VSS} {m XMZNN4 n 2 0.25 2 SZNN AN VSS VSS}] \
        [alt {m XMANC n 4 1 4 AN NCB SAN VSS} {m XMANRC n 4 1 4 ANR NCB SANR VSS}] \
        [alt {m XMZPNC1 n 4 1 4 ZP NCB SZPN VSS} {m XMZNNC1 n 4 1 4 ZN NCB SZNN VSS} \
             {m XMZPNC2 n 4 1 4 ZP NCB SZPN VSS} {m XMZNNC2 n 4 1 4 ZN NCB SZNN VSS} \
             {m XMZPNC3 n 4 1 4 ZP NCB SZPN VSS} {m XMZNNC3 n 4 1 4 ZN NCB SZNN VSS} \
             {m XMZPNC4 n 4 1 4 ZP NCB SZPN VSS} {m XMZNNC4 n 4 1 4 ZN NCB SZNN VSS}]] \
    [concat \
        {{m XMNCB n 0.5 6 1 NCB NCB VSS VSS} {m XMNB n 1.5 2 1 SNB NB VSS VSS}
         {m XMNBC n 1.5 1 1 NB NCB SNB VSS} {m XMPCS n 1.5 2 1 PCB NB VSS VSS}} \
        [alt {m XMX n 8 0.25 4 D B X VSS} {m XMXR n 8 0.25 4 DR BR XREF VSS}] \
        [alt {m XMS n 12 2 8 SX NB VSS VSS} {m XMSR n 12 2 8 SXR NB VSS VSS}] \
        [alt {m XMSC n 12 1 8 X NCB SX VSS} {m XMSCR n 12 1 8 XREF NCB SXR VSS}]] \
    [concat \
        [alt {m XMSF p 13 1 2 VSS Y B B} {m XMSFR p 13 1 2 VSS YREF BR BR}] \
        [alt {m XMAPC p 8 1 4 AN PCB SAP VDD} {m XMARPC p 8 1 4 ANR PCB SARP VDD}] \
        [alt {m XMZPPC1 p 8 1 4 ZP PCB SZPP VDD} {m XMZNPC1 p 8 1 4 ZN PCB SZNP VDD} \
             {m XMZPPC2 p 8 1 4 ZP PCB SZPP VDD} {m XMZNPC2 p 8 1 4 ZN PCB SZNP VDD} \
             {m XMZPPC3 p 8 1 4 ZP PCB SZPP VDD} {m XMZNPC3 p 8 1 4 ZN PCB SZNP VDD} \
             {m XMZPPC4 p 8 1 4 ZP PCB SZPP VDD} {m XMZNPC4 p 8 1 4 ZN PCB SZNP VDD}]] \
    [concat \
        {{m XMB p 2.5 1 5 IB IB VDD VDD} {m XMBN p 0.5 1 1 NB IB VDD VDD}
         {m XMBC p 0.5 1 1 NCB IB VDD VDD} {m XMPCB p 0.5 3 1 PCB PCB VDD VDD}} \
        [alt {m XMBS p 1 1 2 B IB VDD VDD} {m XMBSR p 1 1 2 BR IB VDD VDD}] \
        [alt {m XMD1 p 2 0.35 2 D D VDD VDD} {m XMDR1 p 2 0.35 2 DR DR VDD VDD} \
             {m XMD2 p 2 0.35 2 D D VDD VDD} {m XMDR2 p 2 0.35 2 DR DR VDD VDD}] \
        [alt {m XMAP p 2 0.35 2 SAP D VDD VDD} {m XMARP p 2 0.35 2 SARP DR VDD VDD}] \
        [alt {m XMZPP1 p 2 0.35 2 SZPP D VDD VDD} {m XMZNP1 p 2 0.35 2 SZNP DR VDD VDD} \
             {m XMZPP2 p 2 0.35 2 SZPP D VDD VDD} {m XMZNP2 p 2 0.35 2 SZNP DR VDD VDD} \
             {m XMZPP3 p 2 0.35 2 SZPP D VDD VDD} {m XMZNP3 p 2 0.35 2 SZNP DR VDD VDD} \
             {m XMZPP4 p 2 0.35 2 SZPP D VDD VDD} {m XMZNP4 p 2 0.35 2 SZNP DR VDD VDD}]]]
set size [block $rows {VDD VSS Y X ZP ZN XREF YREF IB B BR NB NCB SNB PCB D DR SX SXR
    SAP AN SAN SARP ANR SANR SZPP SZPN SZNP SZNN}]
