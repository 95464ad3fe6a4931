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
- **No start after a supply ramp (tt).** With EN tied to the ramping supply, tune settled only
  about 13 us into the run, so the delayed enable released the amplitude loop while the output
  servos still carried offset, and the loop held the core damped. Fix: the delay was raised to
  about 13 us (2.2 pF). The core now reaches half amplitude 12 us after the ramp at tt; at the
  other corners it still does not start within 60 us (listed in ``signoff/pending``).
- **References moved by 1% when ENDLY rose (tt).** The hold that lifted VG4 first tapped VC1
  through a resistor and then sent its pull-up current through the zero resistor into VPRE, and
  either load shifted VC2 by 13 mV while it lasted. Fix: the zero resistor is switched open during
  the hold and VG4 is lifted by a 0.5 uA source into the high clamp, so no tune output is loaded.
- **Amplitude loop dead at ff_hot.** The low-Vt hold switch on VG4 leaked from VDD once it was
  off, enough at 85 C on the fast corner to hold the core damped. Fix: a standard-Vt switch.
- **Core railed under mismatch (tt, 23 of 30 samples).** Mismatch sample 1, re-run by hand with
  the core nodes saved, settled with V2P at 1.50 V and V2N at 0.29 V. Shorting V1 and V2 until the
  delayed enable did not help: on release V1 jumped to 260 mV, because at DC the quads multiply
  each COA's input offset e by (g1 + g2)/(g1 - g2), so V1 = 4.5 e2 and V2 = -V1 - 9 e1 (13 e2
  with VG4 at the preset). Two conveyors alone, over 12 seeds at tt, gave 18 mV sigma between
  their X nodes, nearly all from the 0.65/0.5 PMOS follower. Fix: the follower and its replica in
  the cmfb are 13/1 (about 7 mV sigma), and a slow servo in the core trims COA2's input from V1
  and COA1's input from V2.
- **One-sided trim saturated the cmfb.** With 60 to 90 mV of input offset to trim, moving N alone
  drew several microamperes of common-mode current through the quads and lifted the core's
  common mode to 0.6 V. Fix: the smaller follower offset above keeps the trims under about 45 mV.
- **Servo trim node floated to 1.75 V at the operating point.** Its only DC path was the
  integrating capacitor, and a weak-inversion pair slewed it at 0.4 mV/us. Fix: a switch empties
  the capacitor while EN is low, and a long, narrow pair with a one-fifth output mirror gives
  about 6 mV/us with the same crossover.
- **Servo drove both trims the wrong way.** The 2.1 um diode against 0.42 um outputs, and then the
  drain voltages of L = 4 weak-inversion mirrors, left 2.1 nA of output offset, about 31 mV at
  the input. Fix: equal 0.5 um fingers and L = 16 (1 nA, 15 mV). A finger of 2.1/5 um fell under
  the nfet_01v8_lvt bins (no valid model name).
- **Railed core held VG4 in the high clamp (tt, mismatch sample 1).** With VG4 at the old high
  clamp, about VC1 - 20 mV, G4 was near zero, so the quads multiplied COA2's offset by 25 or more
  and the core's DC loop through R4 was gone. A railed core reads as a large amplitude, so the
  fast attack kept VG4 there, and the servo and the railed core formed a relaxation oscillation
  with a 50 us period. Fix: the high clamp compares VG4 with a divider a quarter of the way from
  VC2 to VC1, so G4 stays above 3/4 G (offset gain at most about 6) in the hold and after an
  overshoot. A first try with a weighted pair (VC1 and VC2 gates against 2 VG4) clamped near
  VC1 - 20 mV, because in weak inversion the larger gate wins; a second, with a stronger threshold
  source, never tripped and let VG4 rise to VDD.
- **Servo loop rang at about 100 kHz after the delayed enable (tt).** During the hold the offset
  gain is larger than in operation, which raised the servo crossover towards its 80 kHz prefilter
  pole. Fix: the prefilter pole is at 160 kHz and the hold keeps G4 above 3/4 G.
- **Cores railed during the hold (tt, mismatch samples 5 and 8).** The servo starts from no trim
  and slews about 6 mV/us, so a core with a large offset railed at the EN edge, and the output
  servos then took 40 us to bring OUTQ back from 0 V, while the agc read that offset as amplitude.
  Fix: about 5 kohm (nfet_01v8 0.42/0.5) across each output pair until the delayed enable, which
  bounds the differential swing while the servo still sees the COAs' output current. All ten
  samples of the next mismatch run regulated.
- **Delayed enable never rose at ff_hot.** The supply monitor's SOK rests at VCM, not at VSS,
  and at ff_hot 0.54 V half-opened the nfet_01v8 that empties TD, which held TD at 0.23 V. Fix:
  two stages between SOK and that switch give a full-swing DIP.
- **Start-up burst 2.6 times the swing (ss_cold).** The integrator's preset VPRE = VC2 - 40 mV
  made G4 = 1.4 G at release, on top of the kick, and V2P reached 198 mV from VCM. Fix: d of
  20 mV (145 mV).
- **Start-up burst 171 mV from VCM at ff_cold (whole sign-off run), against 175 mV.** The
  all-pass gain of 9/8 lowered the G4 that oscillation needs from about 1.16 G to 1.03 G, so the
  preset of d = 20 mV below VC2 released the core with about 10% of excess gain instead of none.
  Fix: d of 10 mV. The start bench then gave 140 mV at ff_cold and 135 mV at ss_hot, and the
  start at ss_hot came 3 us sooner (signoff sim, schematic).
- **Relaxation cycle of the servo and the core at VTUNE = 0.4 V, ff_cold.** With VC1 - VC2 near
  20 mV the quads multiply the offsets about four times more than at 1.0 V, which raised the
  servo's loop gain, and the core flipped between rails every 40 us. Fix: the integrating
  capacitor doubled to about 6 pF (regulated, 0.67 MHz).
- **Trims too slow for the mirror-image COA (tt, mismatch).** Its native input offsets needed trims
  of 100 to 140 mV in some samples, and at 1.6 to 3 mV/us the servo had not finished when the hold
  ended, so the outputs carried offset for 40 us and the agc held the core damped. Fix, partial:
  four times the servo tail during the hold. Samples 3, 4 and 9 of ten still did not regulate
  within 80 us (see ``signoff/pending``).
- **Sixteen of 30 mismatch samples still started after the 80 us run (tt).** A re-run of sample
  19 with the core and servo nodes saved showed why. During the hold each COA's own input offset
  (about 1 uA) drove it to its output limit, so V1 and V2 sat at about +0.2 and -0.2 V across the
  hold devices whatever the trims did; V1 then showed COA1's offset and V2 COA2's, the other way
  round from the running core, so the servo, which trims COA2 from V1, saw no change from its own
  trim. The long servo pair (0.42/20) also could not carry more than about 0.1 uA at 0.2 V (its
  tail node sat at 1.71 V), so four times the tail gave no faster slew, and the trims reached
  47 and 38 mV of the 180 and -60 mV they needed before the release. The core then railed, and
  the running servo took 45 us to bring it back. Narrower hold devices (2 kohm, 600 ohm, 150 ohm)
  left the COAs at their limit with less voltage. Fix: a second, short and wide pair for each trim,
  fed from the other channel's core nodes and biased with 1.5 uA only during the hold, nulls each
  COA against its own output at about 35 mV/us. Sample 19 then oscillated from the release at
  13.5 us, and all 30 samples regulated in the next mismatch run (``signoff sim ... mc --samples
  30``, schematic): mean +- 3 sigma of the quadrature error 0.74 to 3.96 deg, of the offsets
  -12.7 to 11.0 mV, and amplitudes of 125 to 179 mV.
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

- **THD above 1% in 13 of 30 mismatch samples (0.25 to 1.98%, tt).** Nearly all of it is HD2, and
  the core's differential nodes carry it before the buffers (sample 30: 1.70 and 1.97% on V1 and
  V2). Each quad feeds its COA's inputs a common-mode current K v^2 at 2f beside its differential
  current K (VG1 - VG2) v, so with 75 mV a side and VG1 - VG2 of 0.1 to 0.15 V the common mode is
  about a quarter to a third of the signal. The COA cancels it at the gain node only as well as
  the P conveyor's ZN path matches the N conveyor's ZP path, and the kit's threshold mismatch
  leaves a few percent there. Hand runs of sample 30 (V1, V2 HD2): quads of four times the area
  (same W/L) changed nothing; the COA's mirror devices at four times the area gave 1.20 and
  1.41%; every DOCCII device at four times the area 0.85 and 1.12%; the cmfb at four times the
  area 2.96 and 2.75%. At tt without mismatch, a 10 mV threshold shift on any single DOCCII device
  moved HD2 by less than 0.1%, and a forced 1 or 2 uA input offset, which the servo trims out,
  by less than 0.3%; the VG4 ripple at f was 0.03 mV. Not mended: area alone cannot take out a
  factor of two, and the cure is to keep the quads' common-mode current out of the conveyors or
  to make it smaller against the signal, which moves the core's swing or its gate drive. The row
  ``thd_mismatch`` stays in ``signoff/pending``.
- **46 dB of COA gain left the all-pass loop without margin.** The input conveyor's X resistance
  and the P-node capacitance put a pole near 35 to 40 MHz, and the feedback fraction tends to 1
  at high frequency, so the crossover sits near the COA's unity-gain frequency. Fix: a lower
  unity-gain frequency and a compensation zero at the gain node. The gain at 1.25 MHz is now
  about 30 dB, which misses the block row (see ``signoff/pending``). The whole core still gives
  under 1 deg of quadrature error at tt.
- **Quadrature error of 2.2 to 2.7 deg at VTUNE = 1.0 V and 4.08 deg at the 1.25 MHz band end
  (ss_hot), whole sign-off run.** The COA's gain near 1 MHz (22 to 30 dB, the pending coa_gain
  row) lets the integrator lag by about 1/A. Raising the gain had already cost the all-pass loop
  its margin (the entry above). Fix: about 3 kohm in series with each integrating capacitor, a
  lead of omega Rz C that grows with frequency as the lag does. Hand runs of the osc deck at tt
  (60 us): 1.5, 3 and 4.5 kohm gave 0.85, -0.18 and -1.24 deg; with 3 kohm the band-end bench
  gave -0.31 and 0.26 deg at ss_hot, and the osc bench -0.10 deg at ss_hot and -0.27 deg at
  ff_cold (signoff sim, schematic). The frequency at one VTUNE rises about 4.6%.
- **coa_gain out of reach (22 to 30 dB against 46 dB near 1.25 MHz).** Above its dominant pole
  the COA's gain is its unity-gain frequency over f, so 46 dB at 1.25 MHz needs a unity-gain
  frequency near 250 MHz, while the input conveyor's X node puts a pole at 35 to 40 MHz inside
  the all-pass loop (the first entry of these three). The attempts were the first cut at 46 dB (no all-pass
  margin), the mirror-image second cut (balanced outputs at a few dB less) and the present cut
  with its compensation zero. The quadrature error that the 46 dB was budgeted for is taken out
  by the phase lead instead, so the row stays in ``signoff/pending`` with its figures.
- **Degeneration divider drew 67 uA.** res_high_po is about 1 kohm per um of length at 0.35 um
  width (about 350 ohm/square), not the 2 kohm/square first assumed. Fix: the divider was replaced
  by a follower reference inside the cmfb cell.
- **Mirrors with unequal finger widths** (0.5 against 2.5 um) had 20 to 30% ratio errors. Fix:
  equal finger widths in every mirror pair.
- **Lengthened cascodes went into triode** (0.09 V across the Z mirror), which gave 30 to 40 deg
  of excess phase. Fix: cascodes widened to keep W/L.
- **Weak-inversion PMOS diode at ff_hot** left its cascode in triode and ZP 3.5 uA off. Fix: the
  diode in strong inversion.
- **X-to-Y shift moved by 82 mV over the corners**, which drove 12 uA of common-mode current
  through the quads and saturated the cmfb. Fix: a replica loop in the cmfb cell sets the input
  conveyors' Y.
- **Replica loop latched** when its sensed node also carried the output conveyor's degeneration
  current. Fix: separate followers for sensing and for the loaded reference.
- **Spare Z outputs on OP and ON** converted common into differential mode. Fix: spare outputs go
  to VDD.
- **Core THD of 5.4% with the first COA cut (tt).** Each COA output swung asymmetrically (12% THD
  on V1P alone), because its class-A outputs came from unlike mirror paths. The second cut fixed
  it (0.9% at the outputs).

- **Flat top at ff_cold (6.74%).** The output conveyor's X follower in COA1 cut off at the
  negative peak of X3, where the X current reached about 10 uA against its 8 uA bias, and a
  -71/+190 mV differential offset with no mismatch made it worse. Fix: the output conveyor is a
  push-pull pair (up to 32 uA) against YB, and all mirrors are built from one unit.
- **5 to 8% HD2 on each core node.** The quads' own square-law common-mode current flowed into a
  node held only by the quads (about 11 kohm). Fix: a common-mode loop at about 6 to 8 MHz.
- **Halves unequal.** ZN had one more mirror than ZP, and the DC offset turned the quads' square
  law into common mode at f. Fix: mirror-image halves, each output the copy of one follower
  sourced against the copy of the other sunk.
- **COA offset of 50 mV at ss_cold and ff_cold.** At ss and ff the kit moves the current of a
  finger with the number of fingers, by up to 25%, so mirrors with unequal finger counts went
  wrong. Fix: every mirror is repeated from one unit device.
- **Gain node at 0.8 V (ss_cold, 0.95% bench THD).** The output conveyor's level-shift source ran
  into triode. Fix: YB as the output conveyor's reference.
- **All-pass margin 27 deg.** Feeding both inputs to both conveyors halved the X resistance.
  Fix: one follower a conveyor input, the second follower into a dummy sink.
- **All-pass margin 28.7 deg at ff_hot.** The diode cascodes went into triode. Fix: no cascode on
  the diodes, so every copy shares the same Vds error.
- **Bench chokes stopped the distortion transient at its first step** (1 GH). Fix: a 1 F DC
  servo, and the chokes are shorted before the transient.
- **Hand re-runs ran at 1.8 V at every corner.** signoff puts the corner's ``.param vdd`` after
  ``.endc``, so a hand deck cut at ``.control`` keeps the deck's own 1.8 V. Hand re-runs now keep
  the whole tail of the run deck.

quad
----

- **HD3 of 0.34 to 0.41% against the quads' 0.2% share (quad bench, whole sign-off run).** In
  triode with the bulk at VSS and about 0.3 V of overdrive, the bulk charge and the mobility's
  fall with gate field leave a third-order term that the cross-coupling does not cancel. Tried
  at ss_cold, the worst corner (quad bench, hand runs, 0.4119% as drawn): the same W/L at L = 8
  and 16 gave 0.387% and 0.351% for four and sixteen times the area; L = 2 gave 0.530%; VC2
  raised from 1.3 V to 1.4 and 1.5 V, beyond what the headroom plan leaves, gave 0.319% and
  0.285%. None reaches 0.2%, so the quads stay as drawn and ``quad_hd3`` stays in
  ``signoff/pending``. The output THD, which the quads' HD3 reaches partly cancelled in the
  loop, is 0.26 to 0.56% at every corner at VTUNE = 1.0 V (whole sign-off run).

tune and vcm
------------

- **Run without ngbehavior=hsa:** an nfet_01v8_lvt with nf=2 stopped with "Vsat not positive" at
  85 C. Fix: hand runs use the same start-up file as the sign-off runs, and the VC2 replica uses
  two single-finger instances.
- **Vx driver stayed on with IB at 0**, drawing 5.5 uA from the charge on its compensation
  capacitor. Fix: the AP node is fed by a current copied from IB with an NMOS shunt.
- **Gd sigma of 34% under mismatch** with W/L 8/2 PMOS pairs and 2/2 loads. Fix: the VC1
  integrator pair is 32/4 with 4/16 loads. It is now about 11% (16 samples, tune alone).
- **Long loads put a pole near 2 MHz in the Vx loop**, leaving about 3 deg of margin. Fix: 4/2
  loads, about 1 pF across the top divider resistor and 1.06 pF on each amplifier output.
- **Loop break with an L/C pair at a gate line gave a false -17 deg**, because the large gate load
  sat on the driven side. Voltage and current injection gave 93 deg.
- **Rt first sized from 2 kohm/square.** Fix: Rt is 660 um long (13 segments of 50 um).
- **tune limit cycle after EN (tt).** The agc's 15 pF preset charge came through the VC2
  replica's 2 uA, and while VC2 was low the replica quad's VC2 devices were off, so the VC1 loop
  saw about five times its gain at N and swung VC1 between 0.9 and 1.8 V. Fix: VPRE has a replica
  of its own.
- **VC1 fell 120 mV below its final value, and below VC2 (tt).** VC1 came down from VDD towards a
  VC2 that was still rising, and the integrator overshot. Fix: the integrator output is clamped
  until the VC2 replica regulates. A hold that pulled VC1 up instead wound up the integrator and
  chattered (180 mV fall).
- **AP driver at 30.8 deg (tt).** The VC2 and preset replica loops, with 0.5 pF, crossed at the
  AP driver's frequency through the shared AP node. Fix: 2 pF on VC2 and on VPRE.
- **nfet_01v8 W = 0.42, L = 20 has no operating point at ss.** The tune bench gave NaN on every
  node at ss_cold and ss_hot. Fix: L = 8.
- **Hold stuck on at ss_cold, VC1 at VDD.** The standard-Vt pull-up was no stronger than the
  pull-down from IB at -20 C. Fix: a low-Vt 2/0.5 pull-up.
- **Tuning law re-centred.** The measured law is now G = 15.7 uS/V (VTUNE + 0.077 V) at tt,
  V0 about -0.08 V (Rt 12 segments, Ru 3 x 37 um).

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
- **VG4 ripple of 1.14 mV at tt** with I and Q 6% apart. The detector ripples 17 mV peak to peak
  and the 164 kHz proportional path passed it. Fix: a quarter of the OTA gain and twice the zero
  resistor (0.31 mV, crossover near 85 kHz).
- **agc amplitude 124.7 mV at ff_hot after that fix** (agc bench). Not mended yet; a standing
  current into VG4 or INT at 85 C, which the weaker OTA needs four times the error to cancel, is
  the likely cause.
- **Regulated amplitude spread 100 to 199 mV under mismatch (tt).** The error amplifier balanced
  at up to 47 mV between HOLD and REF (35 mV sigma): two separate small tails and narrow,
  weak-inversion mirrors, multiplied by about 120 mV of degeneration. Fix: one tail with the
  degeneration split to the sources, a 16/4 pair, standard-Vt mirrors from separate 1/8 units
  (the kit scales a device's corner shift of Vt with its total width, which put a 16-finger diode
  9% off its one-finger output at ss and ff), and a cascode on the sinking output against DIBL.
  HOLD - REF is now 6.2 mV sigma over 20 samples, and the worse output 127 to 170 mV.
- **Both clamp thresholds near 0.43 of their tails.** The 0.42 um PT reference carried 14% less
  than its ratio, so the high clamp sank from VG4 at VC2 and the agc bench gave 187 mV at
  ss_hot. Fix: a 1 um reference and matched threshold devices.
- **Low-clamp mirror leaked 3.7 nA into VG4 at ff_hot** (low Vt), about 20 mV at the amplifier
  input. Fix: standard-Vt mirror.
- **Core dead for 50 to 90 us after a railed start under mismatch.** INT wound up towards the high
  clamp while the outputs carried offset. Fix: when HOLD stays about 55 mV above REF for about
  10 us, INT is preset to VPRE again, as after the delayed enable. A 90 mV threshold never
  tripped in one sample, and without the 10 us delay it fired during ordinary starts.
- **OUTQ about 17% above OUTI at every corner, and two of 30 mismatch samples under 120 mV on
  OUTI (113.2 and 118.2 mV, ``signoff sim ... mc --samples 30``, schematic).** The agc centres
  the two outputs, and their ratio is the integrator's gain at the oscillation frequency, which
  makes up for the all-pass section's magnitude there (about 0.86 with the COA's finite gain; the
  wire capacitance at the virtual grounds made no difference when taken out). Hand runs of the
  osc deck at tt (60 us) with one element changed: C2a 17% larger gave OUTQ/OUTI 1.09 and 7% less
  frequency, R3 15% narrower 1.07 and -6.7%, R1 15% wider 1.10 and +5.7%, C2b 10% smaller 1.14
  and +3.3%. Fix: R1 and C2a both at 9/8 of R3 and C2b, a gain of 9/8 with the section's phase
  unchanged (1.04 and -0.4%; 1.16 gave 1.01). The next 30-sample run gave 121.0 to 166.5 mV on
  the worse output.
- **Restart held INT against the loop (tt, mismatch).** With the phase lead in the integrator the
  core needs a little more G4, and in one sample of the next 30-sample run the oscillation grew
  so slowly at the preset that the amplitude stayed under the restart's threshold: the restart
  then kept INT at VPRE while the loop wanted it lower, and the outputs reached 41 mV by 80 us.
  A lower low clamp (W 1.4 to 2.0 and 2.8) changed nothing, since INT, not the clamp, was held.
  Fix: a comparator of INT against VPRE lets the restart act only while INT is above VPRE, where
  a dead start leaves it. That sample then regulated (130 and 160 mV), and in the next 30-sample
  run (the added devices draw the mismatch anew) every sample regulated, the envelope drifting
  at most 2.3% over the last cycles; two stayed under 120 mV (the entry above).
- **Tail node at -0.74 V on the enable edge.** Channel charge came from a bare node. Fix: 10 x 10
  um MIM on the tail.
- **AC operating point of the bench stand-in** converged to a negative envelope, which the
  full-wave detector reads as a large one. Fix in the bench: the envelope is kept positive.
- **Core railed at the release at VTUNE = 0.4 V with fast transistors and high passives (ff,
  1.89 V, -20 C, resistors and MIM high; ``signoff run signoff/crossings.toml`` at commit
  0aad65d, extracted core).** High resistors raise Rt, so VC1 - VC2 is only 37 mV there, the
  least of any allowed case. The high clamp was one pair weighing VC1 once against VC2 seven
  times, tripped by a threshold source of half its tail and a 0.5 uA bleed. In moderate
  inversion and with so small a difference its trip point lay a few millivolts under VC1, and
  the hold's 0.5 uA pull-up took VG4 to 1.371 V against VC1 at 1.368 V (hand re-run of the run
  folder with the agc nodes saved), so G4 had changed sign before the release. The core left
  the release at its limits, V2 at +-0.54 V and V1 at +-0.31 V, and kept relaxing between them
  with a period near 30 us while the fast attack held VG4 against the clamp at VC1 - 4 mV. The
  same run with an ideal clamp at a third or at half of the way from VC2 to VC1 regulated.
  Fix: followers of VC1, VC2 and VG4, a resistive tap halfway between the first two, and a PMOS
  pair with a mirror load that compares the VG4 follower with the tap; past the tap the excess
  is sunk twice over from VG4, and the hold's pull-up is cut to about 0.15 uA. Attempts on the
  way, on the agc alone with VC1, VC2 and VPRE from sources and the hold on: sixteen times the
  excess into VG4 oscillated at about 1.5 MHz between 1.2 and 1.47 V; three or four times, a
  pair with L = 2, or the pair's nwell on its source rang near 20 MHz at 85 C; against the old
  0.5 uA pull-up, twice the excess held VG4 at 0.70 of the way at the failing crossing; and
  minimum-size devices in the output mirror sank as little as 0.15 of the diode's current in
  one of 40 mismatch seeds. As
  built, the hold puts VG4 at 0.49 to 0.50 of the way from VC2 to VC1 at six corners, and at
  0.50 mean and 0.11 sigma (4 mV) over 40 mismatch seeds at the failing crossing, 0.78 at the
  worst. The whole IP then regulates at both ends of VTUNE at the four passive crossings and
  the five corners (ends bench, ``signoff sim``), 0.418 MHz and 165.6 mV on the worse output at
  the failing one, and there it also restarts from a supply ramp, EN toggled and a supply dip
  at VTUNE = 0.4 V (hand runs of the start and restart decks: 29.6, 28.7 and 27.1 us to half
  amplitude).
- **Top of the band short with fast transistors and high passives: 1.2497 MHz at -20 C and
  1.2370 MHz at 85 C at VTUNE = 1.6 V, at least 1.25** (ends bench at the passive crossings,
  ``signoff sim``, commit 5cadb94). High resistors lower the reference current through Rt and Ru,
  high MIM raises C, and the law, with Ru at Rt / 5.4 and its zero V0 near -0.04 V, spread G
  only 0.44 to 1.56 times G(1.0 V) over 0.4 to 1.6 V. The bottom had 2.5% of room, 0.780 MHz at
  0.4 V with slow transistors and low passives at 85 C. Fix: Ru at Rt / 5 puts V0 near ground,
  G 0.42 to 1.58 times G(1.0 V) at tt (tune bench). Rt of 11 x 47 um (from 50) with Ru of
  3 x 34.5 um gave 1.2685 and 0.7615 MHz at the ends, 1.5% and 4.8% of room; Rt of 11 x 46.5 um
  with Ru of 3 x 34.15 um raises the whole law about 1% more: 1.2782 MHz at 85 C, 1.2924 MHz at
  -20 C and 0.768 MHz at 0.4 V, 85 C (ends bench at the crossings); tune_g_mid 17.3 to 21.05 uS
  and tune_headroom at most 1.584 V (ff_hot) over the five corners.

Benches
-------

- **bands: no operating point at ff_cold with VTUNE = 0.6 V.** With EN low the core and buffer
  nodes are held only by leakage, and Newton found no operating point, so ngspice took a
  transient one. Fix: the bench accepts a transient operating point only when it completes, and
  says so on stderr.

- **COA HD2 read 1.23% instead of 0.85% (coa bench, tt).** The distortion transient had been given
  4 ns steps to save time, and at that step the HD2 of each output moved by about 40%; 2 ns and
  1 ns agree within 1%. Fix: 2 ns. The whole-IP transients were checked the same way before their
  largest step went from 10 to 20 ns (tt, 60 us: 0.12% in frequency and 0.003% in THD).
- **COA THD of 0.66% at tt and 0.97% at ss_hot in the whole sign-off run.** KLU, chosen for
  every run because it took 21% off a whole-IP transient with the same figures, found no
  operating point for the coa bench, and ngspice's transient fallback left that bench unsettled
  (0.11% with Sparse on the same deck). Fix: Sparse again for every run.
- **EN of the start bench stuck at 1 V.** ngspice pasted ``{1 - ramp}`` into the B-source
  expression without parentheses, so ``... + 1 - 0 * v(step)`` was read. Fix: parentheses in the
  deck.
- **t_ready read -1 us.** A ``>`` in a ``let`` expression is not accepted by ngspice, and
  ``compose ... values`` takes numbers, not vector names. Fix: ``gt`` and ``$&name``.
- **Band-end runs gave a number for a broken oscillation.** At ff_hot, VTUNE = 0.4 V produced
  irregular bursts, and the frequency of three of their crossings was printed. Fix: the
  measurement refuses a window whose periods spread by more than 2%, and the band-end figure is
  then printed as nan, which fails its row.
- **make records wrote no tuning point and no spectrum.** The shared ngspice runner of the stab
  bench started ngspice in the run folder with the deck's path relative to the project, which
  only an absolute folder survives; the model bench passes one, ``tools/records.py`` did not, so
  every record since the two were joined said "No such file or directory". Fix: the runner
  passes the deck's absolute path.

outbuf
------

- **Feedback pair at VMID had no tail headroom** at ss_cold (source at 1.67 V on 1.71 V). Fix: a
  resistor level shift of the output by about 0.37 V.
- **Shift gain of 0.985** from a single long-L sink. Fix: a cascoded sink.
- **HD2 of 0.43%** from well capacitance on the feedback pair's tail, which swings with that
  pair's common mode. Fix: pair bulks to VDD.
- **THD of 1.3%** with the pairs in weak inversion at 150 mV. Fix: both pairs degenerated.
- **Servo tail with L = 40** lies outside the model's range. Fix: two L = 20 devices in series.
- **Output bent by the level shift (1.49% at ss_hot).** The cascoded sink had no headroom once
  SHIFT fell to 0.29 V, and the shift sits outside the loop. Fix: a low-density cascoded sink with
  its own references and a resized shift. A single L = 4 sink, tried first, gave +3.2% of gain
  error (gain 1 + R/rds) and more HD2.
- **Feedback tails in triode (1.76%)** after the shift was cut to 0.25 V, with W/L 3 tails whose
  Vdsat was near 0.29 V. Fix: low-density tails.
- **Body effect of the feedback pair (0.2 to 0.3% HD2 at ff_cold and ss_cold).** Its sources
  follow the output by 113 mV with the bulks at VDD. Fix: every pair device has its bulk on its
  own source, all four, so the two pairs stay matched.
- **Tail output conductance (0.15 to 0.5%).** The feedback tails see the output's common mode
  while the input tails swing in antiphase, 5 to 13 nA of 2f at ss_cold. Narrower tails made it
  worse. Fix: cascoded tails (1.3 nA).
- **D1 and D2 about 0.1 V apart.** The L = 2 loads did not match the L = 0.5 output device, which
  left about 13 mV between the two pairs. Fix: loads at the output device's length and density.
- **Shift too large after cascoding (RS 70 um, about 0.47 V).** The sink cascode went into triode
  (0.58 to 1.43%). Fix: RS 56 um.
- **Servo rectified the swing** into about 3 mV of offset. Fix: an RC filter ahead of the servo
  pair and a follower with a higher Vgs.

Core layout and extraction
--------------------------

Figures in this section come from the extracted core (layout/core.tcl, layout/extract.tcl) in
``signoff sim signoff/roscoa.toml osc --corner tt``, unless another run is named.

- **Metal3 pads under the least area (DRC, 58 KLayout and 174 Magic errors).** The via stacks
  that take the lower band's pin columns from metal4 down to metal2 left a lone 0.44 um metal3
  pad, 0.19 um2 against 0.24. Fix: 0.5 um pads in every metal3-to-metal4 via.
- **A pin column on a capacitor missed its plate (DRC, metal4 spacing).** The column started at
  the unit's bounding box, 0.3 um above the plate's metal4. Fix: both plate columns start 1 um
  inside the unit's top edge.
- **Unused bottom gate contacts under the least metal1 area (DRC)** on devices shorter than
  0.44 um. Fix: each gets 0.4 x 0.23 um of metal1.
- **Simulation four times slower on the extracted core.** Signoff's extraction gives one line a
  finger: 1548 devices and 3782 capacitors, and the osc bench at tt took 410 s against about 117 s
  on the schematic. Fix: the project's own extraction (layout/extract.tcl) merges the fingers of
  each device into one line and drops coupling under 0.5 fF (98.5% of the capacitance kept); 515
  devices and about 1570 capacitors, 120 s. The merged lines carry mult = M as well as m = M,
  because the kit scales a transistor's mismatch by 1/sqrt(l w mult).
- **HD2 of 1.42% at tt (schematic 0.3%).** Every track of a block ran the block's full width, and
  in the core's channel each signal had its own neighbours: P1 ran about 300 um further than N1
  (to XD1), and V1P lay beside VSS, V1N beside VDD and VCM. The two halves of the core then saw
  different capacitance (V1P 231 fF to VSS, V1N 148 fF), and even orders no longer cancelled.
  Fix: tracks only as long as their columns, and each twin (V1, V2, P1/N1, P2/N2, P2Z/N2Z, TRIM,
  G) of the same length between one VSS and one VDD track. HD2 0.44%, THD 0.46%.
- **Quadrature error of 2.88 deg at tt (schematic 0.21 deg at its worst corner).** The wiring adds
  about 0.6 pF at each virtual ground and 0.7 pF at each output, and the integrator lags as with a
  lower COA gain. Fix: the phase-lead resistor in series with C4 from 3 to about 7.3 kohm (L = 7.5
  um), 0.35 deg.
- **Tuning short at the top at ss_cold (1.156 MHz at VTUNE = 1.6 V, at least 1.25).** The drawn
  core's wiring adds about 5% across each integrating capacitor (its plate columns) and about
  0.6 pF at each virtual ground, where the finite COA gain turns it into lost frequency; the
  whole-run osc bench gave 14% less frequency than the schematic. Fix: the capacitor units from
  11.015 to 10.5 um (1.214 MHz) and then to 10 um, 1.67 pF a side (1.274 MHz at ss_cold); the
  lead resistor stays at 7.5 um, which leaves 1.7 deg of quadrature at tt and -2.6 deg at the band
  ends at ss_hot (bands bench), inside 3 deg both.
- **Limit cycle in the hold at VTUNE = 0.4 V (tt, ss_cold, ss_hot), no regulated oscillation at
  the bottom of the tuning range.** During the hold the extracted core swung about 0.2 V on V1
  and V2 near 0.2 MHz, the COA outputs at their current limit into the 5 kohm hold, and at the
  release it left the quads' triode window (V1 at -0.37 V) and took some 50 us of slow relaxation
  to come back. The schematic rang there too, decaying. The hold loop is the servo's integrator
  (the trim capacitor) around the COA's own integrator, two poles near the origin, and the hold
  pairs steer fully, so any added lag turns the ring into a cycle. Ruled out by hand runs of the
  osc deck on the extracted netlist (30 to 40 us each): a hold switch of 2.4 and 4.8 times the
  width (the cycle shrinks with the hold resistance but stays), a hold tail at a quarter and at
  twice its current, a 3 times longer hold switch, the phase-lead resistor at 3 and 5 kohm.
  Removing the extracted capacitance on the servo's nets alone, or on the trim nets alone, each
  left the cycle, and the nets of the core alone did not cause it. Fix: about 100 kohm in series
  with each trim capacitor, a proportional path with its zero near 270 kHz: the hold settles in
  about 6 us and the release starts a regulated oscillation (50 kohm still rang; 200 kohm settled
  but kicked the release by 0.35 V).
- **Core node 210 mV from VCM at tt in the start bench (at most 175).** Just after VCM settled,
  V2P reached 0.72 V while COA2's Y replica was still rising, the hold's 5 kohm letting the COA's
  start-up current through as voltage. Removing the extracted capacitance of any one group of
  nets (servo, trims, core signals, either COA) did not bring it under 175 mV in hand runs, and
  neither did removing the trims' capacitance to the supplies. Fix: the hold switches at twice
  the width, about 3 kohm; 162 mV at tt in a hand run, and the hold at VTUNE = 0.4 V still settles
  within 6 us.
- **The bands bench ran the schematic core.** It includes the top level in its own decks and had
  included spice/core.spice and spice/coa.spice too, so it never saw the drawn core, and showed
  band-end quadrature of -2.6 deg where the extracted core gave +2.7 deg. Fix: the bench takes
  the core from the netlist that signoff hands over, with ``core`` in its cell list.
- **Quadrature under mismatch at 4.41 deg (mean + 3 sigma, at most 4) after the quads gained
  their substrate ring.** The ring changed the order of the extracted netlist, so the same seeds
  drew another set of 30 samples: the mean stayed near 0.7 deg and sigma came out 1.21 deg
  against 0.85 deg before, -2.95 to 4.41 deg (whole sign-off run). On the extracted core the
  mismatch spread of the quadrature is about twice the schematic's (sigma 0.54 deg). The corners
  and band ends then spread from -0.8 to 1.7 deg, off centre by half a degree. Fix: the lead
  resistor from about 10.5 to 11.4 kohm (L = 12 um), which centres that spread and the mismatch
  mean on zero.
- **Quadrature under mismatch at -7.75 deg on the schematic core (mean - 3 sigma, at most 4).**
  The capacitor units, the lead and the hold had been centred on the extracted core, and the
  core's schematic carried no estimate of its wiring: 30 samples at tt gave -6.84 to -3.41 deg,
  mean -5.21, sigma 0.85, at 1.14 to 1.89 MHz (``signoff sim`` of the mc bench on
  ``signoff/roscoa_schematic.toml`` at commit 0b9f656). Hand runs of the mc deck at tt without
  mismatch: the schematic 1.492 MHz and -5.56 deg, the extracted core 1.150 MHz and -0.03 deg,
  the extracted core without its capacitors 1.495 MHz and -5.49 deg, so the devices agree and the
  wiring makes all of the difference. The wiring of the core's own nets alone (virtual grounds,
  outputs, lead nodes, across the capacitors) gave 1.450 MHz and -5.59 deg; with the COA's inner
  nets (gain node about 0.46 pF, the Y replica and trim nets) 1.238 MHz and -2.24 deg; the
  conveyors' inner nets, 40 to 220 fF each with couplings among them, made up the rest, and put
  to VSS without those couplings they left 1.190 MHz and -1.02 deg. Fix: ``tools/wireloads.py``
  writes each extracted net's capacitance into the schematic of the cell that owns it (core,
  COA, DOCCII, cmfb, servo), a cell's mean over its instances, couplings of 5 fF and more kept;
  1.167 MHz and -0.46 deg at tt without mismatch, and 30 samples -3.35 to 3.25 deg, mean -0.05,
  sigma 1.10 (signoff sim, mc bench, schematic configuration). Couplings kept from 10 fF gave
  0.216% ``coa_thd`` at ff_cold (coa bench), from 5, 2 and 0 fF 0.182, 0.185 and 0.188%, and
  the COA carved out of the extracted core 0.196 and 0.198% (its two COAs, hand runs of the
  coa bench's distortion section): the coarser estimate was off, so the threshold is 5 fF.

Verilog-A model
---------------

Figures in this section come from the model bench (``benches/model.py``) on the extracted core,
run by ``signoff sim signoff/roscoa.toml model --corner C`` or by ``make records``, and by hand
re-fits that reused a run's block simulations with the bench code named. An error is the model's
frequency against the transistors' at VTUNE = 0.4, 1.0 and 1.6 V; the row ``model_agreement``
takes the worst of the three, at most 3%.

- **Block decks ran at 1.8 V at every corner.** The bench reruns the block benches' own decks,
  and their ``.param vdd=1.8`` came after the sign-off header and overrode the corner's supply.
  It showed as VDD = 1.8 V in an operating point at ff_hot. Fix: the bench drops the deck's
  ``vdd``. Every figure of the first two attempts below came from runs with this fault; the
  transistor and model runs were at the same wrong supply, so the comparisons still held.
- **Transistor runs at VTUNE = 0.4 V not settled at ss_cold.** After 60 us the last five periods
  spread from 2.08 to 2.25 us, as the amplitude loop swung the envelope from 310 mV to 20 mV
  and back before it settled. Fix: runs of 80, 55 and 60 us at 0.4, 1.0 and 1.6 V. In a 120 us
  run the frequency at 80 us lies within 0.2% of its settled value.
- **Clamps leaked into the amplitude loop's integrator.** The smooth ramp of 2 mV width at each
  clamp passed about 20 nA 50 mV away from it, four times the OTA's current at the error, and the
  amplitude settled 6% high (158.7 against 148.9 mV at tt). Fix: 0.1 mV width.
- **The model latched at ss_cold, VTUNE = 0.4 V.** After the start-up burst V1 stayed at
  +0.31 V with the integrator at its high clamp: two inverting COAs have gain around the loop at
  DC, which the core's servo takes away and the model had no servo. Fix: the servo, an integrator
  from each core pair into the other COA's N input. Its polarity was first chosen from runs of
  90 us, in which three of the four polarities oscillated; in 2 ms spectra the model then drifted
  to a DC state after 0.4 ms, and a 1 ms run kept both trims within 0.1 mV only with the polarity
  now used. Its rate is 100 per second, slow enough that 100 and 300 move the frequency by less
  than 0.2%.
- **THD of 1.1% at VTUNE = 0.4 V in the model's spectra.** The output buffers' load current ran
  through VMID's 10 kohm source, so VMID rippled by about 10 mV at f, and with it VCM and the
  tuning conductance. Fix: the buffers draw from the supply, as the circuit's do (0.15% at 0.4 V).
- **VCM 3% high in the whole IP (not fixed).** The bias cell's supply monitor returns its current
  (XMSD, about 0.15 uA) through VCM, whose divider has about 110 kohm of source resistance: VCM
  is 0.516 V at tt against 0.500 V in the tune bench (operating point of the whole IP). Vx = VCM/5
  and so the tuning conductance are 3% off what the tune bench shows, and VC2 follows VCM. The
  model reads VCM from the IP's operating point. The supply monitor is to be reworked.

Attempts at ``model_agreement`` (at most 3% at every corner):

1. **Schematic COA with the drawn COA's capacitances added at its nodes** (bench of commit
   3c08b5a, at 1.8 V): tt +0.6, -0.3, -2.1%; ff_hot +2.4, +1.1, -0.6%; ss_cold not measured, its
   0.4 V transistor run unsettled. At ff_hot the coa bench sat in another DC state than the
   running core (gain node 0.57 V against 0.71 V), so the agreement there was by chance.
2. **COAs carved out of the extracted core, their gain into a short, VCM from the IP, the
   output buffers' input capacitance** (``make records`` at commit c14f8ed, the supply fixed):
   tt -0.8, -1.5, -2.2%; ss_cold -0.1, -0.2, -0.4%; ff_cold -1.6, -2.9, -4.1%; ff_hot
   -3.7, -6.2, -8.6%. Two causes were found. The output limit, i_max tanh(x / i_max) with 25 uA,
   took 7% off the output current at the core's 12 uA, where the coa bench's THD of 0.11% shows
   the stage linear; without it tt came to +0.0, +0.2, +0.4%. And at ff_hot the open-loop coa bench
   holds its input followers at 4.0 uA, against 5.8 uA in the running core (gm 82 against
   114 uS), so it reads 11.0 kohm at the inputs where the core has about 8.
3. **Output stage flat up to the coa bench's limit (26 to 31 uA), input resistance at the core's
   follower gm, slow servo** (``make records`` at commit cee11d7): tt 1.17%,
   ss_cold 1.90%, ss_hot 1.63%, ff_cold 0.91%, ff_hot 3.19% (+1.2, +2.4, +3.2%). Only ff_hot
   misses. At every corner the model's error rises with VTUNE by 1 to 2 points. An exponential
   input node (the follower in weak inversion) in place of the linear resistance moved no
   figure by more than 0.01%, and the cause of the slope was not found. The row stays pending.
