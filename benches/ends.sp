* ends: Roscoa from the EN edge at both ends of the VTUNE range, for the crossings of passives against transistors
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../build/netlist/cells.spice"
.include "../spice/coa.spice"
.include "../spice/core.spice"
.include "../spice/roscoa.spice"
.param vdd=1.8 vtune=0.4

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
RMIDA vbench vmid 20k
RMIDB vmid 0 20k
CMID vmid 0 100p
ESET vsetx 0 vmid 0 1
VSETOFF vsets vsetx 0.15
RSET vsets vset 10k
VTUNE vtunes 0 {vtune}
RTUNE vtunes vtune 10k
IBIAS vbench ibias 10u
RBIAS vbench ibias 10meg
CBIAS vbench ibias 1p
VEN ens 0 pwl(0 0 1u 0 1.002u {vdd})
REN ens en 1k

* IP AND LOADS
XIP vdd 0 en ibias vmid vset vtune outi outq roscoa
CLI outi 0 2p
CLQ outq 0 2p

.control
set wr_singlescale
set wr_vecnames

* bottom of the range, long enough at about 0.4 MHz for the amplitude loop to settle
* steps of at most 20 ns, 50 a cycle at the top of the band
tran 5n 100u 0 20n
linearize v(outi) v(outq) v(vmid)
let di = v(outi) - v(vmid)
let dq = v(outq) - v(vmid)
wrdata lo.txt di dq

alterparam vtune=1.6
reset
tran 5n 70u 0 20n
linearize v(outi) v(outq) v(vmid)
let di = v(outi) - v(vmid)
let dq = v(outq) - v(vmid)
wrdata hi.txt di dq
.endc
.end
