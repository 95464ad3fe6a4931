COA block bench: current gain, loop margin, output current, offset and supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../cells/doccii.cir"
.include "../cells/cmfb.cir"
.include "../cells/quad.cir"
.include "../spice/coa.spice"
.param vdd=1.8

* SUPPLIES AND REFERENCES
VDDA VDDA 0 {vdd}
VDDB VDDB 0 {vdd}
VDDC VDDC 0 {vdd}
VCM VCM 0 0.5
VG VG 0 0.5
VC1 VC1 0 1.4
VC2 VC2 0 1.3

* OPEN-LOOP GAIN
* Each output drives two quads and 2 pF into a virtual ground. The 1 GH chokes close the loop
* at DC only, so the AC current into P and out of N meets an open loop.
IA1 IA1 0 5u
IA2 IA2 0 5u
IA3 IA3 0 5u
IA4 IA4 0 5u
XA VDDA 0 PA NA OPA ONA VCM IA1 IA2 IA3 IA4 TRIMA VDDA coa
VMPA OPA LPA 0
VMNA ONA LNA 0
XLA1 LPA LNA VG VG VC1 VC2 0 quad
XLA2 LPA LNA VG VG VC1 VC2 0 quad
XCLAP LPA VG sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
XCLAN LNA VG sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
LFP LPA NA 1G
LFN LNA PA 1G
IDP 0 PA dc 0 ac 1
IDN 0 NA dc 0 ac 1 180

* ALL-PASS SECTION
* V2 is held at VCM. A differential test current at V1 breaks the loop: the COA output is a
* current source, so T = -i(COA)/i(load).
IB1 IB1 0 5u
IB2 IB2 0 5u
IB3 IB3 0 5u
IB4 IB4 0 5u
XB VDDB 0 P1 N1 OPB ONB VCM IB1 IB2 IB3 IB4 TRIMB VDDB coa
VMPB OPB V1P 0
VMNB ONB V1N 0
XR1 VG VG P1 N1 VC1 VC2 0 quad
XC2AP VG P1 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
XC2AN VG N1 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
XR3 V1N V1P P1 N1 VC1 VC2 0 quad
XC2BP V1N P1 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
XC2BN V1P N1 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
ITP 0 V1P dc 0 ac 1
ITN 0 V1N dc 0 ac 1 180

* OUTPUT CURRENT AT THE SWING ENDS
* OP is held at VCM + 150 mV and ON at VCM - 150 mV while the input current is swept far
* enough to run the output stage out.
IC1 IC1 0 5u
IC2 IC2 0 5u
IC3 IC3 0 5u
IC4 IC4 0 5u
XC VDDC 0 PC NC OPC ONC VCM IC1 IC2 IC3 IC4 TRIMC VDDC coa
VOPC OPC 0 0.65
VONC ONC 0 0.35
IDC 0 PC dc 0

.control
op
let idd_ua = -i(vdda)*1e6
let vos_mv = (v(v1p)-v(v1n))*1e3
let vcm_out_mv = ((v(v1p)+v(v1n))/2-0.5)*1e3
print idd_ua vos_mv vcm_out_mv

ac dec 10 1e5 1e9
let a = (i(vmpa)-i(vmna))/4
let aph = 180*vp(a)/pi+90
meas ac a_db find vdb(a) at=1.25e6
meas ac phase_deg find aph at=1.25e6
let ic = (i(vmpb)-i(vmnb))/2
let t = -ic/(1+ic)
let tph = 180+180*cph(t)/pi
meas ac f_cross when vdb(t)=0 fall=1
meas ac pm_deg find tph at=f_cross

dc IDC -4u 4u 0.4u
let iop = i(vopc)*1e6
let ion = i(vonc)*1e6
let op_source = vecmax(iop)
let op_sink = -vecmin(iop)
let on_source = vecmax(ion)
let on_sink = -vecmin(ion)
let ipk_ua = op_source
if op_sink < ipk_ua
  let ipk_ua = op_sink
end
if on_source < ipk_ua
  let ipk_ua = on_source
end
if on_sink < ipk_ua
  let ipk_ua = on_sink
end
print op_source op_sink on_source on_sink ipk_ua
.endc
.end
