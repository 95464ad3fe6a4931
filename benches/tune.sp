tune and vcm block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../build/netlist/quad.spice"
.include "../cells/tune.cir"
.include "../cells/vcm.cir"
.param vdd=1.8

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VIDD vdd vddc 0
RMID1 vdd vmid 20k
RMID2 vmid 0 20k
CMID vmid 0 100p
IIBT ibt 0 5u
IIBV ibv 0 5u
VTS vtsrc 0 dc 1.0 ac 1
RTS vtsrc vtune 10k

* DEVICES UNDER TEST
Xvcm vddc 0 vmid vcm ibv vcm
Xtune vddc 0 vtune vcm vc1 vc2 vpre ibt tune

* CORE LOADS
* gates of the three core quads, the agc and the COA inputs
CLC1 vc1 0 150f
CLC2 vc2 0 150f
CLPR vpre 0 50f
CLCM vcm 0 500f

* TEST QUAD
* P and N held at VCM like the COA inputs, AP - AN = 75 mV
EP pfrc 0 vcm 0 1
EN nfrc 0 vcm 0 1
VPS pfrc tp 0
VNS nfrc tn 0
EAP tap 0 vcm 0 1.075
EAN tan 0 vcm 0 0.925
Xtest tap tan tp tn vc1 vc2 0 quad

.control
set num_threads=1
save vc1 vc2 vpre vcm tap tan i(VPS) i(VNS) i(VIDD)

* TUNING LAW
alter VTS dc=0.4
op
let dvc_lo_mv = 1000*(v(vc1)-v(vc2))
let g_lo_us = -1e6*(i(VPS)-i(VNS))/(v(tap)-v(tan))
print dvc_lo_mv g_lo_us

alter VTS dc=1.6
op
let dvc_hi_mv = 1000*(v(vc1)-v(vc2))
let g_hi_us = -1e6*(i(VPS)-i(VNS))/(v(tap)-v(tan))
let vc1_hi = v(vc1)
print dvc_hi_mv g_hi_us vc1_hi

alter VTS dc=1.0
op
let dvc_mid_mv = 1000*(v(vc1)-v(vc2))
let g_mid_us = -1e6*(i(VPS)-i(VNS))/(v(tap)-v(tan))
let vcm_level = v(vcm)
let vc2_level = v(vc2)
let d_mv = 1000*(v(vc2)-v(vpre))
let idd_ua = 1e6*i(VIDD)
print dvc_mid_mv g_mid_us d_mv idd_ua
echo "vcm = $&vcm_level"
echo "vc2 = $&vc2_level"

* MASTER LOOP
* The loop closes inside the cell, so its return ratio is taken from the closed-loop
* response H from VTUNE to VC1. The feedback path is much faster than the loop, so
* T = Hn / (1 - Hn) with Hn = H / H(1 Hz).
ac dec 20 1 100meg
let hn = v(vc1)/v(vc1)[0]
let tloop = hn/(1-hn+1e-9)
let tmag = mag(tloop)
let tph = 180*cph(tloop)/pi
meas ac f_cross when tmag=1 fall=1
meas ac ph_cross find tph at=f_cross
let pm_deg = 180 + ph_cross
let f_cross_khz = f_cross/1000
print pm_deg f_cross_khz
.endc
.end
