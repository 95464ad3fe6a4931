.subckt vcm VDD VSS VMID VCM IB

* BIAS
* 5 uA reference
XMP0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* 1 uA tail
XMP1 T1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* 3 uA into X, 1 uA above the divider
XMP2 X IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=6 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* BUFFER
* X follows VMID; the output device only sinks
XM1 D1 X T1 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 O1 VMID T1 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4 O1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM5 X O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRZ O1 OZ VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=30 mult=1 m=1
XCC OZ X sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
Cwire_X X VSS 5f
Cwire_O1 O1 VSS 3f

* DIVIDER
* VCM = 5/9 X from nine equal segments at 2 uA
XR1 X R1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XR2 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XR3 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XR4 R3 VCM VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XR5 VCM R5 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XR6 R5 R6 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XR7 R6 R7 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XR8 R7 R8 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XR9 R8 VSS VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.ends
