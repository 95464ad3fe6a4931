* restart: EN low for 5 us, then the supply dipped to 1.2 V for 2 us, each during regulated oscillation
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../build/netlist/cells.spice"
.include "../spice/coa.spice"
.include "../spice/core.spice"
.include "../spice/roscoa.spice"
.param vdd=1.8 dip=0

* SUPPLY AND REFERENCES
* The dip takes the bench supply too, so VMID, VSET and IBIAS's source dip with the IP's own supply.
VDD vdd 0 pwl(0 {vdd} 45u {vdd} 45.1u {vdd - dip * (vdd - 1.2)} 47u {vdd - dip * (vdd - 1.2)} 47.1u {vdd})
VBENCH vbench 0 pwl(0 {vdd} 45u {vdd} 45.1u {vdd - dip * (vdd - 1.2)} 47u {vdd - dip * (vdd - 1.2)} 47.1u {vdd})
RMIDA vbench vmid 20k
RMIDB vmid 0 20k
CMID vmid 0 100p
ESET vsetx 0 vmid 0 1
VSETOFF vsets vsetx 0.15
RSET vsets vset 10k
VTUNE vtunes 0 1.0
RTUNE vtunes vtune 10k
IBIAS vbench ibias 10u
RBIAS vbench ibias 10meg
CBIAS vbench ibias 1p
* EN rises at 1 us; without the dip it also falls at 45 us and rises again at 50 us
VEN ens 0 pwl(0 0 1u 0 1.002u {vdd} 45u {vdd} 45.002u {dip * vdd} 50u {dip * vdd} 50.002u {vdd})
REN ens en 1k

XIP vdd 0 en ibias vmid vset vtune outi outq roscoa
CLI outi 0 2p
CLQ outq 0 2p

.control
set wr_singlescale
set wr_vecnames

* EN toggled
* steps of at most 20 ns, 50 a cycle: against 10 ns the tt run moved 0.12% in frequency and 0.003% in THD
tran 5n 90u 0 20n
linearize v(outi) v(outq) v(vmid)
let di = v(outi) - v(vmid)
let dq = v(outq) - v(vmid)
wrdata toggle.txt di dq

* supply dip
alterparam dip=1
reset
tran 5n 90u 0 20n
linearize v(outi) v(outq) v(vmid)
let di = v(outi) - v(vmid)
let dq = v(outq) - v(vmid)
wrdata dip.txt di dq
.endc
.end
