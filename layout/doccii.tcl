# doccii: the differential-output current conveyor (cells/doccii.sch), drawn once by
# layout/draw.tcl and placed six times in the core.
# Four rows, bottom-up: the NMOS sinks and mirrors of the two outputs, the NMOS followers and
# bias, the PMOS cascodes and level-shift followers, the PMOS diodes and copies.
# Matched sets are interdigitated finger by finger: X with XREF, each diode with its reference
# twin, and ZP's four units with ZN's, so a gradient along a row moves both sides alike. A device
# of mult units in the schematic is drawn as those units (draw.tcl, alt).
load doccii -silent
set rows [list \
    [concat \
        [alt {m XMAN n 2 0.25 2 SAN AN VSS VSS} {m XMANR n 2 0.25 2 SANR ANR VSS VSS}] \
        [alt {m XMZPN n 2 0.25 2 SZPN ANR VSS VSS 4} {m XMZNN n 2 0.25 2 SZNN AN VSS VSS 4}] \
        [alt {m XMANC n 4 1 4 AN NCB SAN VSS} {m XMANRC n 4 1 4 ANR NCB SANR VSS}] \
        [alt {m XMZPNC n 4 1 4 ZP NCB SZPN VSS 4} {m XMZNNC n 4 1 4 ZN NCB SZNN VSS 4}]] \
    [concat \
        {{m XMNCB n 0.5 6 1 NCB NCB VSS VSS} {m XMNB n 1.5 2 1 SNB NB VSS VSS}
         {m XMNBC n 1.5 1 1 NB NCB SNB VSS} {m XMPCS n 1.5 2 1 PCB NB VSS VSS}} \
        [alt {m XMX n 8 0.25 4 D B X VSS} {m XMXR n 8 0.25 4 DR BR XREF VSS}] \
        [alt {m XMS n 12 2 8 SX NB VSS VSS} {m XMSR n 12 2 8 SXR NB VSS VSS}] \
        [alt {m XMSC n 12 1 8 X NCB SX VSS} {m XMSCR n 12 1 8 XREF NCB SXR VSS}]] \
    [concat \
        [alt {m XMSF p 13 1 2 VSS Y B B} {m XMSFR p 13 1 2 VSS YREF BR BR}] \
        [alt {m XMAPC p 8 1 4 AN PCB SAP VDD} {m XMARPC p 8 1 4 ANR PCB SARP VDD}] \
        [alt {m XMZPPC p 8 1 4 ZP PCB SZPP VDD 4} {m XMZNPC p 8 1 4 ZN PCB SZNP VDD 4}]] \
    [concat \
        {{m XMB p 2.5 1 5 IB IB VDD VDD} {m XMBN p 0.5 1 1 NB IB VDD VDD}
         {m XMBC p 0.5 1 1 NCB IB VDD VDD} {m XMPCB p 0.5 3 1 PCB PCB VDD VDD}} \
        [alt {m XMBS p 1 1 2 B IB VDD VDD} {m XMBSR p 1 1 2 BR IB VDD VDD}] \
        [alt {m XMD p 2 0.35 2 D D VDD VDD 2} {m XMDR p 2 0.35 2 DR DR VDD VDD 2}] \
        [alt {m XMAP p 2 0.35 2 SAP D VDD VDD} {m XMARP p 2 0.35 2 SARP DR VDD VDD}] \
        [alt {m XMZPP p 2 0.35 2 SZPP D VDD VDD 4} {m XMZNP p 2 0.35 2 SZNP DR VDD VDD 4}]]]
set size [block $rows {VDD VSS Y X ZP ZN XREF YREF IB B BR NB NCB SNB PCB D DR SX SXR
    SAP AN SAN SARP ANR SANR SZPP SZPN SZNP SZNN}]
