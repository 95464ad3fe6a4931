Core bench: supply current of the oscillator core alone at its balanced operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../build/netlist/cells.spice"
.include "../spice/coa.spice"
.include "../spice/core.spice"
.param vdd=1.8

* The core is fed as the IP feeds it after the delayed enable: 5 uA into each bias input, VCM at
* 0.5 V, the quads' gates where tune holds them at typical (VC1 0.1 V above VC2, VG4 = VC2),
* KICK high (hold released) and RST low.
VDD VDD 0 {vdd}
VCM VCM 0 0.5
VC2 VC2 0 1.3
VC1 VC1 VC2 0.1
VG4 VG4 VC2 0
VKICK KICK 0 {vdd}
VRST RST 0 0
IBD1 IBD1 0 5u
IBD2 IBD2 0 5u
IBD3 IBD3 0 5u
IBD4 IBD4 0 5u
IBD5 IBD5 0 5u
IBD6 IBD6 0 5u
IBC1 IBC1 0 5u
IBC2 IBC2 0 5u
IBS IBS 0 5u
XCORE VDD 0 VCM VC1 VC2 VG4 V1P V1N V2P V2N KICK RST IBD1 IBD2 IBD3 IBD4 IBD5 IBD6 IBC1 IBC2 IBS core
* each output's next stage: an output buffer's input pair and its wiring, about 20 fF
CLP V1P 0 20f
CLN V1N 0 20f
CLQP V2P 0 20f
CLQN V2N 0 20f

.control
op
let idd_ua = -i(vdd)*1e6
let v1_mv = (v(v1p)-v(v1n))*1e3
let v2_mv = (v(v2p)-v(v2n))*1e3
print idd_ua v1_mv v2_mv
.endc
.end
