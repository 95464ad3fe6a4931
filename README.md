# Roscoa

Roscoa is a tunable quadrature sine source on SKY130 at 1.8 V, for the excitation and the I/Q
demodulation reference of an inductive-proximity and capacitive sensor chip. OUTI and OUTQ sit at
mid-rail with 150 mV peak each, nominally 1 MHz, tuned from 0.8 to 1.25 MHz by VTUNE.

The core is a balanced current-operational-amplifier (COA) MOS-C all-pass section cascaded with a
COA integrator. Every resistor is a quad of four nfet_01v8_lvt in triode, driven differentially
between COA virtual grounds so that even orders cancel, and every capacitor is a 2 pF MIM a side.
The loop oscillates at w = G/C. A master loop in `tune` forces a replica quad to
(VTUNE - V0)/Rt, so mobility drops out of the frequency. An amplitude loop reads OUTI and OUTQ
and sets the lower gate of R4, which holds the oscillation condition.

```
 VTUNE --> tune (replica quad, Rt) --VC1, VC2, VPRE--+
 VMID ---> vcm --VCM--------------------------------+|
 IBIAS, EN --> bias --IB x 13, ENDLY--> all          ||
                                                     vv
            +---------- VG4 ------------> core: COA1 all-pass (R1 R3 C2a C2b)
            |                                   --> COA2 integrator (R4 C4)
           agc <-- OUTI, OUTQ, VSET, VMID          |V1+-        |V2+-
                                                   v            v
                                        outbuf I -> OUTI   outbuf Q -> OUTQ
```

## Results

Every figure below was simulated on the schematic netlists (xschem netlists of the leaf cells,
SPICE levels above) with ngspice and the kit's combined models. They are the tt runs of the whole
`signoff run` made by `.ci/run` on the committed circuit, and `signoff sim signoff/roscoa.toml
BENCH --corner tt` gives the same. Nothing is drawn or extracted yet. The state at the
other corners is in `signoff/pending`, and each unmet row there gives its figures.

| figure | limit | tt | bench | met at tt |
|---|---|---|---|---|
| frequency at VTUNE = 1.0 V (`function_tt`) | 0.8 to 1.25 MHz | 0.866 MHz | osc | yes |
| frequency at VTUNE = 0.4 V | at most 0.8 MHz | 0.253 MHz | osc | yes |
| frequency at VTUNE = 1.6 V | at least 1.25 MHz | 1.393 MHz | osc | yes |
| quadrature error | -3 to 3 deg | 0.85 deg | osc | yes |
| THD, worse output (OUTI) | at most 1% | 0.91% (OUTQ 0.47%) | osc | yes |
| amplitude, worse output (OUTI) | 120 to 180 mV | 140.1 mV (OUTQ 158.3 mV) | osc | yes |
| supply current | at most 800 uA | 554 uA | osc | yes |
| output offset, OUTI and OUTQ, no mismatch | (mc rows) | -0.49 mV, 0.07 mV | osc | - |
| envelope drift, last two 10-cycle windows | at most 2% | 0.00004% | osc | yes |
| amplitude spread over 20 cycles | at most 2% | 0.44% | osc | yes |
| rise to 90% from EN (stretch) | at most 30 us | 17.8 us | osc | yes |
| references ready after EN and after a supply ramp | at most 10 us | 8.8 us, 8.4 us | start | yes |
| half amplitude after a supply ramp | at most 50 us | 12.2 us | start | yes |
| phase margin, 12 loops | at least 45 deg | 53.1 deg (worst: outbuf servo in fast start) | stab | yes |
| COA current gain at 1.25 MHz | at least 46 dB | 30.2 dB | coa | no |
| COA excess phase at 1.25 MHz | -10 to 10 deg | 8.9 deg | coa | yes |
| COA peak output current | at least 15 uA | 17.0 uA | coa | yes |
| quad HD2, HD3 at 75 mV a side | 0.05%, 0.5% | 0.00008%, 0.36% | quad | yes |
| quad conductance at VTUNE = 1.0 V | 10.1 to 15.7 uS | 12.5 uS | tune | yes |
| VC1 at VTUNE = 1.6 V | at most 1.61 V | 1.433 V | tune | yes |
| VCM | 0.45 to 0.6 V | 0.500 V | tune | yes |
| output buffer gain error, THD | 2%, 0.2% | 0.78%, 0.25% | outbuf | THD no |
| agc amplitude on a behavioural core | 139.5 to 160.5 mV | 150.8 mV | agc | yes |

The mismatch rows (`quadrature_mismatch`, `offset_i`, `offset_q`, `mc_amplitude`, 30 samples at
tt) are judged in the whole `signoff run` only. In the run of `.ci/run` on the committed circuit,
23 of the 30 samples gave no regular oscillation, because the COA offset rails the core; the 7 that
ran gave 1.1 to 2.4 deg of quadrature error and -11.2 to 11.2 mV of output offset. Across the
five corners the rows `function`, `quadrature`, `amplitude`, `agc_settled`, `osc_spread` and
`stability` are met; THD, the band ends, start-up after a supply ramp and the COA gain are not
(schematic, same run; `signoff/pending` gives each figure).

![OUTI and OUTQ at tt](doc/osc_tt.png)

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.71 to 1.89 V |
| VSS | supply | ground |
| EN | input | enable, active high; low turns every bias off |
| IBIAS | input | 10 uA bias current into the pin |
| VMID | input | mid-rail reference (gates only) |
| VSET | input | amplitude set-point, VMID + 150 mV |
| VTUNE | input | tuning voltage, 0.4 to 1.6 V |
| OUTI | output | in-phase output, VMID + 150 mV peak |
| OUTQ | output | quadrature output, lags OUTI by 90 deg |

## Blocks

Leaf cells are described in `cells/NAME.cir` and typed out as xschem schematics and symbols
(`cells/NAME.sch`, `cells/NAME.sym`) by `tools/cir2sch.py`; the build netlists the schematics with
xschem and checks the netlist against the description. The levels above are SPICE in `spice/`.

| block | file | ports | function |
|---|---|---|---|
| doccii | cells/doccii.cir | VDD VSS Y X ZP ZN XREF YREF IB | dual-output CCII with two matched followers (Y to X, YREF to XREF); ZP and ZN are mirror images, each the copy of one follower sourced against the other sunk |
| cmfb | cells/cmfb.cir | VDD VSS OP ON VCM YB REF IB | holds a COA's output common mode at VCM with a loop fast at 2f (REF is the sensed common mode); a replica loop sets the conveyors' Y reference (YB) |
| coa | spice/coa.spice | VDD VSS P N OP ON VCM IB1 IB2 IB3 IB4 TRIM RST | two input conveyors, an output conveyor pair against YB, compensation at the gain node, a cmfb; TRIM moves the N input for the core servo, RST empties the trim while EN is low |
| quad | cells/quad.cir | AP AN P N G1 G2 VSS | four nfet_01v8_lvt W/L 2/4 in triode, cross-coupled |
| servo | cells/servo.cir | VDD VSS V1P V1N V2P V2N TRIM1 TRIM2 IB | slow differential servo of the core: V1 trims COA2's input, V2 trims COA1's input |
| core | spice/core.spice | VDD VSS VCM VC1 VC2 VG4 V1P V1N V2P V2N KICK RST IBD1..IBD6 IBC1 IBC2 IBS | two COAs, quads R1 R3 R4, six 2 pF MIMs, offset servo, resistive hold of both pairs until the delayed enable, start-up kick |
| vcm | cells/vcm.cir | VDD VSS VMID VCM IB | VCM = 5/9 VMID for gates |
| tune | cells/tune.cir | VDD VSS VTUNE VCM VC1 VC2 VPRE IB | master loop with replica quad and Rt, VC2 and VPRE replicas, integrator held until VC2 regulates |
| agc | cells/agc.cir | VDD VSS ENDLY SI SQ VSET VMID VC1 VC2 VPRE VG4 IB | peak detectors and replica, OTA with loop zero, clamps (the high one between VC2 and VC1), preset and hold |
| outbuf | cells/outbuf.cir | VDD VSS INP INN VMID OUT ENDLY IB | differential to single-ended, gain 1, DC servo to VMID, shift that tracks a PMOS Vsg |
| bias | cells/bias.cir | VDD VSS EN IBIAS VCM ENDLY ENB IBD1..IBD6 IBC1 IBC2 IBV IBT IBA IBO1 IBO2 IBS | cascode mirrors from 10 uA, delayed enable, supply monitor that restarts the delay after a dip |
| roscoa | spice/roscoa.spice | VDD VSS EN IBIAS VMID VSET VTUNE OUTI OUTQ | the whole IP |

## Use

```
make sim     # osc bench at tt, writes doc/osc_tt.png
make test    # netlists from the schematics, pytest, signoff run, pending list
```

`make test` needs ngspice, xschem, the sky130A kit under `PDK_ROOT` and `signoff`, the project's
sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. Items that are
not met yet are listed with their reasons in `signoff/pending`, which `make test` prints.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the rows that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/cpu_time.rst`: the CPU time of each bench.
