* Roscoa oscillator core: COA all-pass section cascaded with a COA integrator, balanced
.subckt core VDD VSS VCM VC1 VC2 VG4 V1P V1N V2P V2N KICK RST IBD1 IBD2 IBD3 IBD4 IBD5 IBD6 IBC1 IBC2 IBS

* ALL-PASS SECTION
XCOA1 VDD VSS P1 N1 V1P V1N VCM IBD1 IBD2 IBD3 IBC1 TRIM1 RST coa
* R1 crossed, so it subtracts G1 V2 from the all-pass input. R1 and C2a are 9/8 of R3 and C2b,
* a gain of 9/8 that makes up for the magnitude the COA's finite gain takes at the oscillation
* frequency, so OUTI and OUTQ come out alike (see the quadin cell).
XR1 V2N V2P P1 N1 VC1 VC2 VSS quadin
XR3 V1N V1P P1 N1 VC1 VC2 VSS quad
* About 2 pF a side, bottom plates on the virtual grounds. Each capacitor is a column of one
* 10 um unit, as drawn: 8 units give 1.67 pF, 9 give C2a, so C2a/C2b is 9/8 in area and edge
* alike. The drawn core's wiring adds about 5% across each capacitor and lags the loop as a lower
* COA gain would: with 2.01 pF (11.015 um units) the extracted core gave 1.156 MHz at
* VTUNE = 1.6 V at ss_cold, with 1.83 pF (10.5 um) 1.214 MHz, against at least 1.25 MHz.
XC2AP V2P P1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=9 m=9
XC2AN V2N N1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=9 m=9
XC2BP V1N P1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=8 m=8
XC2BN V1P N1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=8 m=8

* INTEGRATOR
XCOA2 VDD VSS P2 N2 V2P V2N VCM IBD4 IBD5 IBD6 IBC2 TRIM2 RST coa
* VG4 trims G4 around G, which holds the oscillation condition
XR4 V1P V1N P2 N2 VC1 VG4 VSS quad
XC4P V2N P2Z sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=8 m=8
XC4N V2P N2Z sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=8 m=8
* PHASE LEAD
* The COA's finite gain, 22 to 30 dB near 1 MHz, lets the integrator lag by about 2.5 deg, which
* is the quadrature error. A resistor in series with each integrating capacitor adds a lead of
* omega Rz C, which grows with frequency as that lag does (schematic, tt, VTUNE = 1.0 V: 2.46 deg
* without, -0.18 deg with 3 kohm, in a 60 us hand run of the osc deck). The drawn core's wiring
* at the virtual grounds and outputs adds more lag, which grows faster than the frequency: with
* 7.3 kohm and 1.67 pF the extracted core gave 1.0 deg at 0.8 MHz and 3.0 deg at 1.31 MHz
* (whole sign-off run and bands bench). With about 10.5 kohm (L = 11 um) the corners and band
* ends spread from -0.8 to 1.7 deg, so Rz is about 11.4 kohm (L = 12 um), which centres that
* spread on zero.
XRZ4P P2 P2Z VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=12 mult=1 m=1
XRZ4N N2 N2Z VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=12 mult=1 m=1

* OFFSET SERVO
* The quads multiply each COA's input offset by (g1 + g2)/(g1 - g2), about 4.5, and V2 takes
* both COAs' share, which left mismatched cores outside the triode window with a second, railed
* DC state. A slow servo nulls V1 through COA2's input and V2 through COA1's input.
XSV VDD VSS V1P V1N V2P V2N TRIM1 TRIM2 KICK IBS servo

* BALANCED HOLD
* Until the delayed enable, about 3 kohm across each output pair keeps the core inside the
* triode window however large its offsets, while the servo still sees the COAs' output current
* and trims it out, so the release starts from one DC state. With 5 kohm the drawn core's COA2
* reached 210 mV from VCM at tt just after VCM settled, before its Y replica had (start bench).
XMHP HB KICK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMHN HB KICK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS1 V1P HB V1N VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS2 V2P HB V2N VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* START-UP KICK
* The balanced core has no differential excitation of its own in simulation or on a well-matched
* chip, so the delayed-enable edge puts about 110 fC into one all-pass input. The twin on N1
* keeps the two inputs equally loaded.
XCKP KICK P1 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1
XCKN VSS N1 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1 m=1


* WIRE LOADS
* written by tools/wireloads.py (make wireloads) from the drawn core's extraction: the
* estimated wire loads of the schematic, kept out of LVS; generated, not typed
Cwire_HB HB VSS 16f
Cwire_IBC1 IBC1 VSS 104f
Cwire_IBC2 IBC2 VSS 101f
Cwire_IBD1 IBD1 VSS 38f
Cwire_IBD2 IBD2 VSS 48f
Cwire_IBD3 IBD3 VSS 73f
Cwire_IBD4 IBD4 VSS 40f
Cwire_IBD5 IBD5 VSS 51f
Cwire_IBD6 IBD6 VSS 64f
Cwire_IBS IBS VSS 195f
Cwire_KICK KICK VSS 164f
Cwire_N1 N1 VSS 227f
Cwire_N2 N2 VSS 172f
Cwire_N2Z N2Z VSS 43f
Cwire_P1 P1 VSS 242f
Cwire_P2 P2 VSS 173f
Cwire_P2Z P2Z VSS 32f
Cwire_RST RST VSS 54f
Cwire_TRIM1 TRIM1 VSS 196f
Cwire_TRIM2 TRIM2 VSS 200f
Cwire_V1N V1N VSS 327f
Cwire_V1P V1P VSS 351f
Cwire_V2N V2N VSS 306f
Cwire_V2P V2P VSS 310f
Cwire_VC1 VC1 VSS 78f
Cwire_VC2 VC2 VSS 68f
Cwire_VCM VCM VSS 115f
Cwire_VG4 VG4 VSS 74f
Cwire_HB_KICK HB KICK 14f
Cwire_IBC1_IBC2 IBC1 IBC2 43f
Cwire_IBC1_IBD6 IBC1 IBD6 33f
Cwire_IBC2_IBS IBC2 IBS 43f
Cwire_IBD1_IBD2 IBD1 IBD2 10f
Cwire_IBD1_VG4 IBD1 VG4 10f
Cwire_IBD2_IBD3 IBD2 IBD3 22f
Cwire_IBD2_VG4 IBD2 VG4 6f
Cwire_IBD3_IBD4 IBD3 IBD4 10f
Cwire_IBD3_IBD5 IBD3 IBD5 6f
Cwire_IBD4_IBD5 IBD4 IBD5 10f
Cwire_IBD5_IBD6 IBD5 IBD6 22f
Cwire_IBS_KICK IBS KICK 14f
Cwire_IBS_RST IBS RST 5f
Cwire_KICK_RST KICK RST 5f
Cwire_KICK_TRIM2 KICK TRIM2 9f
Cwire_KICK_V1P KICK V1P 7f
Cwire_N1_P1 N1 P1 47f
Cwire_N1_P2 N1 P2 9f
Cwire_N1_P2Z N1 P2Z 7f
Cwire_N1_TRIM1 N1 TRIM1 9f
Cwire_N1_V1N N1 V1N 8f
Cwire_N1_V1P N1 V1P 79f
Cwire_N1_V2N N1 V2N 96f
Cwire_N1_VC1 N1 VC1 11f
Cwire_N2_P1 N2 P1 6f
Cwire_N2_P2 N2 P2 19f
Cwire_N2_P2Z N2 P2Z 8f
Cwire_N2Z_P2Z N2Z P2Z 28f
Cwire_N2Z_V2P N2Z V2P 78f
Cwire_P1_V1N P1 V1N 79f
Cwire_P1_V1P P1 V1P 11f
Cwire_P1_V2N P1 V2N 26f
Cwire_P1_V2P P1 V2P 101f
Cwire_P2_V2P P2 V2P 7f
Cwire_P2Z_V2N P2Z V2N 84f
Cwire_RST_TRIM1 RST TRIM1 16f
Cwire_RST_TRIM2 RST TRIM2 16f
Cwire_TRIM1_TRIM2 TRIM1 TRIM2 10f
Cwire_TRIM1_V2N TRIM1 V2N 8f
Cwire_V1N_V1P V1N V1P 111f
Cwire_V1N_V2N V1N V2N 7f
Cwire_V1N_V2P V1N V2P 26f
Cwire_V1N_VCM V1N VCM 6f
Cwire_V1P_V2P V1P V2P 7f
Cwire_V1P_VCM V1P VCM 9f
Cwire_V2N_V2P V2N V2P 92f
Cwire_V2P_VCM V2P VCM 9f
Cwire_VC1_VC2 VC1 VC2 66f
Cwire_VC1_VCM VC1 VCM 43f
Cwire_VC1_VG4 VC1 VG4 7f
Cwire_VC2_VG4 VC2 VG4 49f
.ends core
