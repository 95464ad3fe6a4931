COA block bench: current gain, loop margin, output current, offset, supply and distortion
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../build/netlist/doccii.spice"
.include "../build/netlist/cmfb.spice"
.include "../build/netlist/quad.spice"
.include "../spice/coa.spice"
.param vdd=1.8

* SUPPLIES AND REFERENCES
VDDA VDDA 0 {vdd}
VDDB VDDB 0 {vdd}
VDDC VDDC 0 {vdd}
VDDD VDDD 0 {vdd}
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
* OP is held at VCM + 150 mV and ON at VCM - 150 mV while the input current is set to -4 and
* +4 uA, far enough to run the output stage out. A sweep in 0.4 uA steps at tt was flat beyond
* 0.4 uA each way and took 49 s, each point with its own gmin stepping.
IC1 IC1 0 5u
IC2 IC2 0 5u
IC3 IC3 0 5u
IC4 IC4 0 5u
XC VDDC 0 PC NC OPC ONC VCM IC1 IC2 IC3 IC4 TRIMC VDDC coa
VOPC OPC 0 0.65
VONC ONC 0 0.35
IDC 0 PC dc 0

* DISTORTION
* Unity gain through 2 pF a side in and 2 pF a side back, at the core's swing of 75 mV a side,
* so the feedback is linear. A servo on a 1 F integrator closes the loop at DC only. The two
* quads at the outputs are crossed against each other, so their differential currents cancel.
* They load each output as R3 and R4 do in the core and feed the inputs the quads' 2f common-mode
* current.
ID1 ID1 0 5u
ID2 ID2 0 5u
ID3 ID3 0 5u
ID4 ID4 0 5u
XD VDDD 0 PD ND OPD OND VCM ID1 ID2 ID3 ID4 TRIMD VDDD coa
VSP VSP 0 dc 0.5 sin(0.5 75m 1meg)
VSN VSN 0 dc 0.5 sin(0.5 -75m 1meg)
RSP VSP V2PD 1k
RSN VSN V2ND 1k
XC2AD V2PD PD sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
XC2AE V2ND ND sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
XC2BD OND PD sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
XC2BE OPD ND sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
XLD1 OPD OND PD ND VC1D VC2D 0 quad
XLD2 OND OPD PD ND VC1D VC2D 0 quad
GDS 0 SRVD OPD OND 1u
CDS SRVD 0 1
GDP PD 0 SRVD 0 1u
GDN 0 ND SRVD 0 1u
* The quads' gates follow the corner as tune sets them: VC2 from two quad devices at 1 uA each
* on VCM + 0.1 V, and VC1 0.1 V above it.
VAPD APD 0 0.6
IRD VDDD VC2D 2u
XRD1 VC2D VC2D APD 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRD2 VC2D VC2D APD 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
VGAPD VC1D VC2D 0.1
CDP PD 0 200f
CDN ND 0 200f
CDOP OPD 0 20f
CDON OND 0 20f

.control
op
let idd_ua = -i(vdda)*1e6
let vos_mv = (v(v1p)-v(v1n))*1e3
let vcm_out_mv = ((v(v1p)+v(v1n))/2-0.5)*1e3
print idd_ua vos_mv vcm_out_mv

ac dec 10 1e5 1e9
let a = (i(vmpa)-i(vmna))/4
let aph = 180*vp(a)/pi+90
meas ac a_band_db find vdb(a) at=1.25e6
meas ac a_top_db find vdb(a) at=1.4e6
meas ac phase_band_deg find aph at=1.25e6
meas ac phase_top_deg find aph at=1.4e6
let a_db = a_top_db
if a_band_db lt a_top_db
  let a_db = a_band_db
end
let phase_deg = phase_top_deg
if abs(phase_band_deg) gt abs(phase_top_deg)
  let phase_deg = phase_band_deg
end
print a_db phase_deg
let ic = (i(vmpb)-i(vmnb))/2
let t = -ic/(1+ic)
let tph = 180+180*cph(t)/pi
meas ac f_cross when vdb(t)=0 fall=1
meas ac pm_deg find tph at=f_cross

dc IDC -4u 4u 8u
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

* five whole cycles after the common mode has settled
* The chokes of the gain section are shortened first, because at 1 GH they stop the transient's
* time step at its first point. That section stays at its operating point.
alter lfp = 1m
alter lfn = 1m
* 2 ns steps: at 4 ns the HD2 read 1.23% at tt, against 0.85% at 2 ns and 1 ns
tran 2n 12u 7u
linearize v(opd) v(ond)
let w = 2*pi*1e6*time
let vp = v(opd)
let vn = v(ond)
let vd = vp - vn
let p1 = sqrt(mean(vp*cos(w))^2 + mean(vp*sin(w))^2)
let p2 = sqrt(mean(vp*cos(2*w))^2 + mean(vp*sin(2*w))^2)
let n1 = sqrt(mean(vn*cos(w))^2 + mean(vn*sin(w))^2)
let n2 = sqrt(mean(vn*cos(2*w))^2 + mean(vn*sin(2*w))^2)
let d1 = sqrt(mean(vd*cos(w))^2 + mean(vd*sin(w))^2)
let dh = 0
let k = 2
while k le 9
  let dh = dh + mean(vd*cos(k*w))^2 + mean(vd*sin(k*w))^2
  let k = k + 1
end
let amp_op_mv = 2e3*p1
let amp_on_mv = 2e3*n1
let balance_pct = 200*(p1 - n1)/(p1 + n1)
let hd2_op_pct = 100*p2/p1
let hd2_on_pct = 100*n2/n1
let hd2_pct = hd2_op_pct
if hd2_on_pct gt hd2_op_pct
  let hd2_pct = hd2_on_pct
end
let thd_pct = 100*sqrt(dh)/d1
let cm_dc_mv = 1e3*(mean(vp + vn)/2 - 0.5)
print amp_op_mv amp_on_mv balance_pct hd2_op_pct hd2_on_pct hd2_pct thd_pct cm_dc_mv
.endc
.end
