* osc: Roscoa from the EN edge, VTUNE = 1.0 V settled, then 0.4 and 1.6 V for frequency and amplitude
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../build/netlist/cells.spice"
.include "../spice/coa.spice"
.include "../spice/core.spice"
.include "../spice/roscoa.spice"
.param vdd=1.8 vtune=1.0

* SUPPLY AND REFERENCES
* the bench's own sources draw from VBENCH, so i(VDD) is the IP's supply alone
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

* settled run at mid tuning
* steps of at most 20 ns, 50 a cycle: against 10 ns the tt run moved 0.12% in frequency and 0.003% in THD
tran 5n 120u 0 20n
meas tran idd avg i(vdd) from=100u to=120u
let idd_ua = -1e6 * idd
print idd_ua
linearize v(outi) v(outq) v(vmid)
let di = v(outi) - v(vmid)
let dq = v(outq) - v(vmid)
wrdata mid.txt di dq

* band ends, long enough for the amplitude loop to settle
alterparam vtune=0.4
reset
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
