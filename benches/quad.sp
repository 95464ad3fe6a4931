* quad: conductance against VG1 - VG2, and distortion at 75 mV a side
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../build/netlist/quad.spice"
.param vdd=1.8
.param vcm=0.5 vc2=1.3 dv=0.1 swing=0.075

* P and N held at VCM as by the COA inputs; the gates as tune drives them
VP P 0 {vcm}
VN N 0 {vcm}
VG1 G1 0 {vc2+dv}
VG2 G2 0 {vc2}
VAP AP 0 dc {vcm} sin({vcm} {swing} 1meg)
VAN AN 0 dc {vcm} sin({vcm} {-swing} 1meg)
VDUMMY VDD 0 {vdd}
X1 AP AN P N G1 G2 0 quad

.control
* conductance at four gate differences, from small DC steps
foreach step 50 100 200 280
  alterparam dv=$step/1000
  reset
  alter VAP dc = 0.501
  alter VAN dc = 0.499
  op
  let g_{$step}_us = 1e6 * (i(vp) - i(vn)) / 2e-3
  print g_{$step}_us
end

* load on the driving COA at VG1 - VG2 = 0.1 V: g1 + g2, and the gate capacitance at AP (the
* share of two devices' channels, each half of its gate area), both for the model
alterparam dv=0.1
reset
alter VAP dc = 0.501
alter VAN dc = 0.501
op
let g_sum_us = 1e6 * (i(vp) + i(vn)) / 2e-3
print g_sum_us
alter VAP acmag = 1
alter VAN acmag = 1
ac lin 1 1e6 1e6
let c_gate_ff = -1e15 * imag(i(vap)) / (2 * pi * 1e6)
print c_gate_ff

* distortion at 1 MHz, VG1 - VG2 = 0.1 V
alter VAP acmag = 0
alter VAN acmag = 0
alterparam dv=0.1
reset
tran 5n 4u 2u
linearize
let idiff = i(vp) - i(vn)
let phase = 2 * pi * 1e6 * time
let a1 = 2 * mean(idiff * sin(phase))
let b1 = 2 * mean(idiff * cos(phase))
let a2 = 2 * mean(idiff * sin(2 * phase))
let b2 = 2 * mean(idiff * cos(2 * phase))
let a3 = 2 * mean(idiff * sin(3 * phase))
let b3 = 2 * mean(idiff * cos(3 * phase))
let fund = sqrt(a1 * a1 + b1 * b1)
let hd2_pct = 100 * sqrt(a2 * a2 + b2 * b2) / fund
let hd3_pct = 100 * sqrt(a3 * a3 + b3 * b3) / fund
print hd2_pct hd3_pct
.endc
.end
