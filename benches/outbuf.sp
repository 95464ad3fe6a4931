outbuf testbench: gain, phase, distortion, offset, supply and loop margins
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../cells/outbuf.cir"
.param vdd=1.8
.param amp=0.075
.param offset=0.015

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IIB ib 0 5u
VENDLY endly 0 {vdd}
VREF vref 0 {vdd}
RM1 vref vmid 20k
RM2 vmid 0 20k
CM vmid 0 100p

* CORE PAIR
* Each side swings 75 mV peak about 0.5 V. The 30 mV differential offset stands for the COA offsets.
VP inp_src 0 DC {0.5+offset} AC 0.5 SIN({0.5+offset} {amp} 1meg 0 0 0)
VN inn_src 0 DC {0.5-offset} AC -0.5 SIN({0.5-offset} {amp} 1meg 0 0 180)
RP inp_src inp 1k
RN inn_src inn 1k
CP inp 0 50f
CN inn 0 50f

XBUF vdd 0 inp inn vmid out endly ib outbuf
CL out 0 2p

.control
save v(out) v(vmid) v(inp) v(inn) i(VDD)
tran 2n 20u 0 2n
let vout = v(out) - v(vmid)
meas tran offset_v avg vout from=10u to=20u
let offset_mv = offset_v*1000
print offset_mv
meas tran idd avg i(VDD) from=10u to=20u
let idd_ua = -idd*1e6
print idd_ua

* Harmonics 1 to 9 by correlation over the last five periods
let index = 1
let distortion = 0
while index < 10
  let cosine = vout*cos(2*pi*1e6*index*time)
  let sine = vout*sin(2*pi*1e6*index*time)
  meas tran in_phase integ cosine from=15u to=20u
  meas tran quadrature integ sine from=15u to=20u
  let harmonic = sqrt(in_phase^2 + quadrature^2)*2/5u
  if index = 1
    let fundamental = harmonic
  else
    let distortion = distortion + harmonic^2
  end
  let index = index + 1
end
let thd_pct = 100*sqrt(distortion)/fundamental
print thd_pct
meas tran out_max max vout from=19u to=20u
meas tran out_min min vout from=19u to=20u
let out_pk_mv = (out_max - out_min)*500
print out_pk_mv

ac dec 40 100 100meg
let gain = v(out)/(v(inp) - v(inn))
let gain_mag = mag(gain)
meas ac gain_1m find gain_mag at=1meg
let gain_err_pct = 100*(gain_1m - 1)
print gain_err_pct
let phase = 180/pi*cph(gain)
meas ac phase_deg find phase at=1meg
print phase_deg
meas ac gain_125 find gain_mag at=1.25meg
let gain_err_125_pct = 100*(gain_125 - 1)
print gain_err_125_pct

* Both loops are read from the closed-loop gain G. Far below the main loop's crossover
* G = 1/(1 + Ts) and far above the servo's G = Tm/(1 + Tm).
let main_loop = gain/(1 - gain)
let main_db = db(main_loop)
let main_deg = 180/pi*cph(main_loop)
meas ac main_cross when main_db=0 fall=LAST
meas ac main_phase find main_deg at=main_cross
let pm_deg = 180 + main_phase - 360*ceil(main_phase/360)
print pm_deg
let main_cross_mhz = main_cross/1e6
print main_cross_mhz
let servo_loop = 1/gain - 1
let servo_db = db(servo_loop)
let servo_deg = 180/pi*cph(servo_loop)
meas ac servo_cross when servo_db=0 fall=1
meas ac servo_phase find servo_deg at=servo_cross
let pm_deg = 180 + servo_phase - 360*ceil(servo_phase/360)
print pm_deg
let servo_cross_khz = servo_cross/1e3
print servo_cross_khz
.endc
.end
