.subckt quadin AP AN P N G1 G2 VSS
* R1, the all-pass section's input quad: a quad at 9/8 of the width, which with C2a at 9/8 of
* C2b gives the section a gain of 9/8 at every frequency and leaves its phase alone. The COA's
* finite gain and Rx take about 1/8 of the section's magnitude at the oscillation frequency, and
* the integrator then had to make it up, so OUTQ ran 17% above OUTI (tt); with 9/8 they are 4%
* apart. Same length as the quad, so R1 tracks R3 and R4.
XM1 AP G1 P VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2.25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 AN G1 N VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2.25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cross pair carries the G2 share, so even orders cancel in P - N
XM3 AP G2 N VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2.25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4 AN G2 P VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2.25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
