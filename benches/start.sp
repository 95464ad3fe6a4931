* start: references after the EN edge, then a supply ramp with EN high from all nodes at zero
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../build/netlist/cells.spice"
.include "../spice/coa.spice"
.include "../spice/core.spice"
.include "../spice/roscoa.spice"
.param vdd=1.8 ramp=0

* SUPPLY AND REFERENCES
* the supply either steps on at 0 (ramp = 0) or ramps up in 5 us with everything else
VDD vdd 0 pwl(0 {(1-ramp)*vdd} 5u {vdd})
VBENCH vbench 0 pwl(0 {(1-ramp)*vdd} 5u {vdd})
RMIDA vbench vmid 20k
RMIDB vmid 0 20k
CMID vmid 0 100p
ESET vsetx 0 vmid 0 1
VSETOFF vsets vsetx 0.15
RSET vsets vset 10k
VTUNE vtunes 0 pwl(0 {(1-ramp)*1.0} 5u 1.0)
RTUNE vtunes vtune 10k
IBIAS vbench ibias pwl(0 {(1-ramp)*10u} 5u 10u)
RBIAS vbench ibias 10meg
CBIAS vbench ibias 1p
* EN: a 2 ns edge at 1 us, or tied to the ramping supply
VSTEP step 0 pwl(0 0 1u 0 1.002u {vdd})
BEN ens 0 v = {ramp} * v(vdd) + (1 - {ramp}) * v(step)
REN ens en 1k

XIP vdd 0 en ibias vmid vset vtune outi outq roscoa
CLI outi 0 2p
CLQ outq 0 2p

.control
set wr_singlescale
set wr_vecnames

* EN edge at 1 us with the supply up: references settle
* VC1 is judged by its fall below the final value once VCM has settled; a rise only takes the
* quads deeper into triode, and VC1 starts at VDD from the EN edge
tran 5n 20u 0 20n
let final_vcm = v(xip.vcm)[length(time) - 1]
let final_vc1 = v(xip.vc1)[length(time) - 1]
let final_vc2 = v(xip.vc2)[length(time) - 1]
let final_nbc = v(xip.xbias.nbc)[length(time) - 1]
let late_vcm = vecmax(time * (abs(v(xip.vcm) - final_vcm) gt 0.01 * final_vcm))
let late_vc1 = vecmax(time * (abs(v(xip.vc1) - final_vc1) gt 0.01 * final_vc1))
let late_vc2 = vecmax(time * (abs(v(xip.vc2) - final_vc2) gt 0.01 * final_vc2))
let late_nbc = vecmax(time * (abs(v(xip.xbias.nbc) - final_nbc) gt 0.01 * final_nbc))
compose late values $&late_vcm $&late_vc1 $&late_vc2 $&late_nbc
let t_ready_us = 1e6 * (vecmax(late) - 1e-6)
print t_ready_us
let dip = (final_vc1 - v(xip.vc1)) * (time gt late_vcm)
let vc1_excursion_mv = 1e3 * vecmax(dip)
print vc1_excursion_mv
let away_v1p = vecmax(abs(v(xip.v1p) - v(xip.vcm)) * (time gt late_vcm))
let away_v1n = vecmax(abs(v(xip.v1n) - v(xip.vcm)) * (time gt late_vcm))
let away_v2p = vecmax(abs(v(xip.v2p) - v(xip.vcm)) * (time gt late_vcm))
let away_v2n = vecmax(abs(v(xip.v2n) - v(xip.vcm)) * (time gt late_vcm))
compose away values $&away_v1p $&away_v1n $&away_v2p $&away_v2n
let core_excursion_mv = 1e3 * vecmax(away)
print core_excursion_mv

* supply ramp from zero with EN high
alterparam ramp=1
reset
* steps of at most 20 ns, 50 a cycle: against 10 ns the tt run moved 0.12% in frequency and 0.003% in THD
tran 5n 60u 0 20n uic
let final_vcm = v(xip.vcm)[length(time) - 1]
let final_vc1 = v(xip.vc1)[length(time) - 1]
let final_vc2 = v(xip.vc2)[length(time) - 1]
let final_nbc = v(xip.xbias.nbc)[length(time) - 1]
let late_vcm = vecmax(time * (abs(v(xip.vcm) - final_vcm) gt 0.01 * final_vcm))
let late_vc1 = vecmax(time * (abs(v(xip.vc1) - final_vc1) gt 0.01 * final_vc1))
let late_vc2 = vecmax(time * (abs(v(xip.vc2) - final_vc2) gt 0.01 * final_vc2))
let late_nbc = vecmax(time * (abs(v(xip.xbias.nbc) - final_nbc) gt 0.01 * final_nbc))
compose late values $&late_vcm $&late_vc1 $&late_vc2 $&late_nbc
let t_ready_us = 1e6 * (vecmax(late) - 5e-6)
print t_ready_us
let dip = (final_vc1 - v(xip.vc1)) * (time gt late_vcm)
let vc1_excursion_mv = 1e3 * vecmax(dip)
print vc1_excursion_mv
let away_v1p = vecmax(abs(v(xip.v1p) - v(xip.vcm)) * (time gt late_vcm))
let away_v1n = vecmax(abs(v(xip.v1n) - v(xip.vcm)) * (time gt late_vcm))
let away_v2p = vecmax(abs(v(xip.v2p) - v(xip.vcm)) * (time gt late_vcm))
let away_v2n = vecmax(abs(v(xip.v2n) - v(xip.vcm)) * (time gt late_vcm))
compose away values $&away_v1p $&away_v1n $&away_v2p $&away_v2n
let core_excursion_mv = 1e3 * vecmax(away)
print core_excursion_mv
linearize v(outi) v(outq) v(vmid)
let di = v(outi) - v(vmid)
let dq = v(outq) - v(vmid)
wrdata ramp.txt di dq
.endc
.end
