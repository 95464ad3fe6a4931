Design failures
===============

Each entry is a failure met while building the circuit, with its cause and the fix. Figures come
from schematic simulations at the corner named.

Core and start-up
-----------------

- **Core railed before the delayed enable (tt).** While ENDLY was low the agc held VG4 at VPRE,
  which sits below VC2, so the core grew from its own COA offsets while tune was still settling
  and reached the rails within a few microseconds. The fast attack then drove VG4 to the high
  clamp and the oscillation died for some 50 us. Fix: during the hold the integrator is preset to
  VPRE but VG4 is taken to the midpoint of VC1 and VPRE (about VC2 + 25 mV), so the core is damped
  until ENDLY rises.
- **Amplitude loop read the output offset as amplitude (tt).** Before the output servo had
  settled, the DC offset at OUTI and OUTQ made the peak detectors report a large amplitude, and
  the loop held the core damped for about 50 us. Fix: the servo runs ten times faster while ENDLY
  is low, so the offset is gone before the loop starts.
- **Delayed enable came before tune had settled (tt).** ENDLY rose 6 us after EN, while VC1 was
  still 0.2 V from its final value. Fix: the delay capacitor was raised to 1.5 pF, giving about
  9 us.
- **t90 read the start-up disturbance as the rise.** The first cycles after EN, before the core is
  released, contain swings that the cycle-by-cycle amplitude took for a full output. Fix: the rise
  time is taken from the first cycle after which the amplitude stays above 90% of its final value.

COA
---

- **Latched operating point.** The outputs sat at 1.52 and 0.39 V. The NMOS cascode bias was too
  high and mirror ratio errors gave a 1.8 uA input offset. Fix: cascoded diode loads and relays, so
  every mirror sees the same drain voltage (offset about 0.1 uA).
- **Z copies at 3.5 and 4.6 times instead of 4.** Finger widths differed from the X devices and
  narrow-width effects moved the threshold. Fix: the same finger width everywhere.
- **DC gain of about 70.** The Z PMOS devices sat near triode and L = 0.5 cascodes were weak. Fix: a
  long NCB diode, a lower PCB and L = 1 cascodes.
- **All-pass loop unstable** (-44 deg at 51 MHz). Fix: an RC at the gain node, which costs gain.
- **Sink current of 11.6 uA at VCM + 150 mV.** The gain node bottomed out near 0.1 V. Fix: a 5:1 Z
  ratio and a 49 kohm divider at X.

agc
---

- **Start-up peak 3.9 times the target** with a purely linear loop, because the envelope grows
  faster at the preset than the loop can follow. Fix: a one-sided fast-attack path.
- **Leakage from idle comparator nodes.** Low-Vt PMOS mirrors leaked 3 nA (tt) to 36 nA (ff_hot)
  into VG4 and pulled the amplitude down 7 to 24%. Fix: a standard-Vt mirror in the fast attack,
  long and wide threshold sources, and bled mirrors in both clamps.
- **Hold capacitor left high with the bias off.** On release VG4 was driven above VC1, and recovery
  took 20 us. Fix: the peak hold is discharged while ENDLY is low, and the high clamp is made
  sixteen times stronger than the fast attack.
- **Clamp mirrors without headroom.** Standard-Vt mirrors let VG4 reach VC1 + 13 mV. Fix: low-Vt
  devices with a bleed.
- **AC operating point of the bench stand-in** converged to a negative envelope, which the
  full-wave detector reads as a large one. Fix in the bench: the envelope is kept positive.

outbuf
------

- **Feedback pair at VMID had no tail headroom** at ss_cold (source at 1.67 V on 1.71 V). Fix: a
  resistor level shift of the output by about 0.37 V.
- **Shift gain of 0.985** from a single long-L sink. Fix: a cascoded sink.
- **HD2 of 0.43%** from well capacitance on the feedback pair's tail, which swings with that
  pair's common mode. Fix: pair bulks to VDD.
- **THD of 1.3%** with the pairs in weak inversion at 150 mV. Fix: both pairs degenerated.
- **Servo tail with L = 40** lies outside the model's range. Fix: two L = 20 devices in series.
- **Servo rectified the swing** into about 3 mV of offset. Fix: an RC filter ahead of the servo
  pair and a follower with a higher Vgs.
