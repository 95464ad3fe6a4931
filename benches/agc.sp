agc testbench with a behavioural core stand-in
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../cells/agc.cir"
.param vdd=1.8
.param linear=0
.param unequal=0.06 skew=2m

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IIB ib 0 PULSE({linear*5u} 5u 0.1u 10n 10n 1 2)
VREF vref 0 {vdd}
RM1 vref vmid 20k
RM2 vmid 0 20k
CM vmid 0 100p
BSET vset_src 0 V=v(vmid)+0.15
RSET vset_src vset 10k

* TUNE OUTPUTS
VC2 vc2_src 0 1.30
RC2 vc2_src vc2 10k
VC1 vc1_src 0 1.40
RC1 vc1_src vc1 10k
VPRE vpre_src 0 1.26
RPRE vpre_src vpre 10k
VENDLY endly_src 0 PULSE({linear*vdd} {vdd} 2u 2n 2n 1 2)
RENDLY endly_src endly 1k

* CORE STAND-IN
* The envelope grows as sigma = K (VC2 - VG4) / (2 C) with K = 130 uS/V and C = 2 pF a side.
* The envelope is held at 1 mV until ENDLY rises. With linear=1 it is linearized at 150 mV and
* the carrier is removed, so an AC run sees the peak detectors at their operating point.
* I and Q are 6% apart about the envelope and I carries 2 mV of offset, as the core and the
* output buffers give them, so VG4 ripples at f and 2f as well as at 4f.
VINJ vg4_core vg4 DC 0 AC 1
CENV env 0 1
RENV env env_dc {1e9-linear*(1e9-1e-4)}
VENV env_dc 0 {linear*0.15}
BENV 0 env I=3.25e7*(v(vc2)-v(vg4_core))*(linear*0.15+(1-linear)*v(env)*u(v(endly)-0.9))
BSI si_src 0 V=v(vmid)+linear*max(v(env),0.01)+(1-linear)*(v(env)*(1+unequal/2)*sin(6.283185307e6*time)+skew)
BSQ sq_src 0 V=v(vmid)+(1-linear)*v(env)*(1-unequal/2)*cos(6.283185307e6*time)
RSI si_src si 500
RSQ sq_src sq 500
CSI si 0 2p
CSQ sq 0 2p
.ic v(env)=1m
.nodeset v(env)=0.15

XAGC vdd 0 endly si sq vset vmid vc1 vc2 vpre vg4 ib agc

.control
save v(env) v(vg4) v(endly) i(VDD)
tran 5n 80u 0 10n
meas tran amp_fin avg v(env) from=70u to=80u
let amp_mv = amp_fin*1000
print amp_mv
let target = 0.9*amp_fin
meas tran t90_abs when v(env)=$&target rise=1
let t90_us = (t90_abs - 2e-6)*1e6
print t90_us
meas tran vg4_max max v(vg4) from=70u to=80u
meas tran vg4_min min v(vg4) from=70u to=80u
let ripple_mv = (vg4_max - vg4_min)*1000
print ripple_mv
meas tran env_max max v(env) from=50u to=80u
meas tran env_min min v(env) from=50u to=80u
let spread_pct = 100*(env_max - env_min)/amp_fin
print spread_pct
meas tran idd avg i(VDD) from=70u to=80u
let idd_ua = -idd*1e6
print idd_ua
let band_high = 1.03*amp_fin
let band_low = 0.97*amp_fin
meas tran t_high when v(env)=$&band_high cross=LAST
meas tran t_low when v(env)=$&band_low cross=LAST
let settle_us = (max(t_high, t_low) - 2e-6)*1e6
print settle_us
meas tran env_peak max v(env) from=0 to=80u
let peak_mv = env_peak*1000
print peak_mv
alterparam linear=1
reset
ac dec 20 1k 100meg
let loop = -v(vg4)/v(vg4_core)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_cross when loop_db=0
meas ac phase_cross find loop_deg at=f_cross
let pm_deg = 180 + phase_cross
print pm_deg
let f_cross_khz = f_cross/1000
print f_cross_khz
.endc
.end
