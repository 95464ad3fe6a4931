* sweep: Roscoa from the EN edge at each of six tuning voltages inside the VTUNE range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../build/netlist/cells.spice"
.include "../spice/coa.spice"
.include "../spice/core.spice"
.include "../spice/roscoa.spice"
.param vdd=1.8 vtune=1.0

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
* each run as long as the bottom of the range needs; steps of at most 20 ns
foreach point 0.5 0.6 0.8 1.0 1.2 1.4
alterparam vtune=$point
reset
tran 5n 100u 0 20n
linearize v(outi) v(outq) v(vmid)
let di = v(outi) - v(vmid)
let dq = v(outq) - v(vmid)
set record = sweep{$point}.txt
wrdata $record di dq
end
.endc
.end
