# Roscoa

Roscoa is a tunable quadrature sine source on SKY130 at 1.8 V, for the excitation and the I/Q
demodulation reference of an inductive-proximity and capacitive sensor chip. OUTI and OUTQ sit at
mid-rail with 150 mV peak each, nominally 1 MHz, tuned from 0.8 to 1.25 MHz by VTUNE.

The core is a balanced current-operational-amplifier (COA) MOS-C all-pass section cascaded with a
COA integrator. Every resistor is a quad of four nfet_01v8_lvt in triode, driven differentially
between COA virtual grounds so that even orders cancel, and every capacitor is a MIM of about 2 pF
a side (1.67 pF drawn, with the wiring of the drawn core adding the rest).
The all-pass section's input quad R1 and capacitor C2a are 9/8 of the others, a gain that makes
up for what the COA's finite gain takes, so OUTI and OUTQ come out alike. The loop oscillates at
w = G/C. A master loop in `tune` forces a replica quad to
(VTUNE - V0)/Rt, so mobility drops out of the frequency. An amplitude loop reads OUTI and OUTQ
and sets the lower gate of R4, which holds the oscillation condition. A slow servo in the core
trims each COA's input offset, which the quads would otherwise multiply by 4 to 9 onto V1 and V2.
Until the delayed enable about 3 kohm across each core pair holds the core balanced, and a faster
pair of the servo nulls each COA against its own output, so the release starts from one DC state;
about 100 kohm in series with each trim capacitor keeps that hold loop from cycling. About
11.4 kohm in series with each integrating capacitor gives the phase lead that the COA's finite
gain and the drawn core's wiring take away. A supply monitor restarts the delayed enable after a dip of the supply.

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

Every figure below comes from the whole `signoff run signoff/roscoa.toml` that `.ci/run` made on
a fresh clone of commit 96826b9 (its `spec/table.md` and `spec/values.csv`), with ngspice and the
kit's combined models. The core is simulated as drawn and extracted (`layout/extract.tcl`), the
other blocks as schematics, except in the stab bench, which rebuilds the core from its schematic
pieces to cut its loops, and in the block benches (quad, coa, tune, outbuf, agc). Each row gives
its worst value over the five corners and the corner where it lies; the mismatch rows are 30
samples at tt. The last column is on schematic transistors, every block and the core too on its
schematic with the drawn core's estimated wire loads, from `signoff run
signoff/roscoa_schematic.toml` in the same CI run. That configuration runs the mc bench alone, so
the other rows of the whole IP have no schematic figure there (not run); the block benches and
the stab bench run on the schematic in both (same).

| row | limit | worst, extracted core (corner) | met | schematic core |
|---|---|---|---|---|
| `function_tt`, f at VTUNE = 1.0 V | 0.8 to 1.25 MHz | 1.178 MHz (tt) | yes | not run |
| `function`, f at VTUNE = 1.0 V | 0.6 to 1.6 MHz | 1.388 MHz (ff_cold) | yes | not run |
| `tuning_low`, f at 0.4 V | at most 0.8 MHz | 0.667 MHz (ff_cold) | yes | not run |
| `tuning_high`, f at 1.6 V | at least 1.25 MHz | 1.354 MHz (ss_cold) | yes | not run |
| `quadrature` | -3 to 3 deg | 1.16 deg (ff_cold) | yes | not run |
| `thd`, worse output | at most 1% | 0.78% (ff_cold) | yes | not run |
| `amplitude`, worse output | 120 to 180 mV | 135.4 mV (ss_cold) | yes | not run |
| `supply` | at most 800 uA | 719 uA (tt) | yes | not run |
| `startup_amplitude` (stretch) | at most 30 us | 24.7 us (ss_cold) | yes | not run |
| `stability`, worst loop (schematic pieces) | at least 45 deg | 49.4 deg (ff_hot) | yes | same |
| `agc_settled` | at most 2% | 0.07% (ss_hot) | yes | not run |
| `startup` | at most 10 us | 3.52 us (ss_hot) | yes | not run |
| `startup_oscillation` | at most 50 us | 21.4 us (ss_cold) | yes | not run |
| `restart_toggle`, EN low 5 us | at most 50 us | 20.6 us (ss_hot) | yes | not run |
| `restart_dip`, supply at 1.2 V for 2 us | at most 50 us | 19.4 us (ss_hot) | yes | not run |
| `core_window`, core nodes from VCM in a start | at most 175 mV | 165.5 mV (ff_hot) | yes | not run |
| `tune_startup`, fall of VC1 | at most 100 mV | 10.7 mV (ss_hot) | yes | not run |
| `amplitude_ends`, 0.4 and 1.6 V | 120 to 180 mV | 133.7 mV (ss_cold) | yes | not run |
| `band_frequency_low`, `_high` | 0.8, 1.25 MHz within 2% | 0.798 to 0.808, 1.248 to 1.263 MHz | yes | not run |
| `band_quadrature`, band ends | -3 to 3 deg | -1.27 deg (ss_hot) | yes | not run |
| `band_thd`, band ends | at most 1% | 0.93% (ss_cold) | yes | not run |
| `band_amplitude`, band ends | 120 to 180 mV | 135.0 mV (ss_cold) | yes | not run |
| `quadrature_mismatch`, mean +- 3 sigma | -4 to 4 deg | -3.87 to 3.86 deg | yes | -3.36 to 3.36 deg |
| `quadrature_mismatch_schematic`, mean +- 3 sigma, schematic transistors | -4 to 4 deg | schematic row | yes | -3.36 to 3.36 deg |
| `quadrature_mismatch_2deg` (stretch) | -2 to 2 deg | -3.87 to 3.86 deg | no | -3.36 to 3.36 deg |
| `offset_i`, `offset_q`, mean +- 3 sigma | -15 to 15 mV | -12.2 to 12.3 mV, -11.3 to 9.8 mV | yes | -9.8 to 7.7, -10.8 to 7.5 mV |
| `mc_amplitude` | 120 to 180 mV | 122.9 to 175.9 mV | yes | 125.4 to 175.1 mV |
| `thd_mismatch`, worse output | at most 1% | 0.57 to 4.92%, 14 of 30 above 1% | no | 0.27 to 4.12%, 15 of 30 above 1% |
| `coa_gain` (block bench) | at least 46 dB | 19.0 dB (ss_cold) | no | same |
| `coa_thd`, `coa_hd2`, `coa_balance` (block bench) | 0.2%, 2%, 2% | 0.18%, 0.95%, -0.21% | yes | same |
| `quad_hd3` (block bench) | at most 0.2% | 0.41% (ss_cold) | no | same |
| `outbuf_thd`, `outbuf_gain` (block bench) | 0.1%, 2% | 0.064%, 0.38% (ff_cold) | yes | same |
| `agc_amplitude`, `agc_ripple` (block bench) | 139.5 to 160.5 mV, 0.8 mV | 143.8 mV (ss_hot), 0.26 mV | yes | same |
| `model_agreement`, Verilog-A model against the IP | at most 3% | 3.32% (ff_hot); 1.03 to 2.02% elsewhere | no | not run |

The block benches and the stab bench simulate the COA and its conveyors with the estimated wire
loads of the drawn core (`tools/wireloads.py`); with them the coa bench's gain at 1.25 to 1.4 MHz
is 19.0 to 25.6 dB in this run, where it was 22.3 to 29.6 dB without them (CI run of 03b9896).
With those loads the schematic IP agrees with the extracted one at tt: over the 30 mismatch
samples of this run its frequency averages 1.169 against 1.157 MHz and its quadrature error 0.00
against -0.01 deg, with a sigma of 1.12 against 1.29 deg; without mismatch, 1.167 against 1.150 MHz and -0.46 against -0.03 deg (hand
runs of the mc deck at commit 252c24c, before the tuning law's change).

`signoff run signoff/core.toml` in the same CI run passed DRC, LVS, extraction, its
`core_supply` row (the core at its operating point, at most 570 uA) and the fault F3, and ended
SIGNOFF PASS. The drawn core needed four repairs that its schematic runs had not called for: capacitor
units of 10 um (the wiring took 14% off the frequency), a phase lead of 11.4 kohm, about
100 kohm in series with each trim capacitor (the hold loop fell into a limit cycle at
VTUNE = 0.4 V) and a hold of about 3 kohm (`doc/failures.rst`, findings 30 to 41 of
`doc/design_review.rst`). The quadrature under mismatch is met only just on the extracted core
(sigma 1.29 deg, against 1.12 deg on the schematic), and a change to the drawn core reorders the
netlist, so the same seeds draw another set of samples (4.41 deg in the run before the last lead
change).
Under mismatch the THD is nearly all HD2 from the core's own nodes,
which the corners without mismatch do not show: the quads' common-mode current at 2f reaches
the COA inputs, and mismatch between the two input conveyors turns a few percent of it into
signal. The COA's gain stays far below the 46 dB that was budgeted for quadrature, and the
phase lead in the integrator takes out that error instead. The fault F2 (the COA's compensation
capacitor left out) fails the stability row, and the fault F1 (one half of the DOCCII's ZP
mirror drawn 10% narrow, in schematic and layout) fails `coa_balance`, as they must.

The Verilog-A model (`model/roscoa.va`) is fitted at each corner by the model bench from the
quad, tune, agc, outbuf and coa benches, the last on each COA carved out of the extracted core,
and compared with the whole IP at VTUNE = 0.4, 1.0 and 1.6 V. It agrees within 2.02% at four
corners and runs 1.4 to 3.3% fast at ff_hot, so `model_agreement` stays open after three attempts
(`doc/failures.rst`). Under F1 the model bench at tt fits a COA gain of 22.36 dB at 1.25 MHz
against 22.96 dB, and a unity-gain frequency of 16.6 against 17.8 MHz (hand run of the bench of
commit c14f8ed with the F1 patch). The tuning curve at every corner and 2 ms spectra at tt come
from the model (`make records`), and `doc/datasheet.rst` gives every figure with its source.

`signoff run signoff/crossings.toml` in the same CI run ended SIGNOFF PASS: with slow
transistors and low passives and with fast transistors and high passives, each at -20 and 85 C,
the whole IP regulates at VTUNE = 0.4 V (137.1 to 165.8 mV on the worse output) and at 1.6 V
(142.7 to 163.1 mV), the core as drawn and extracted, and the band's ends are covered there: at
most 0.768 MHz at 0.4 V (slow transistors, low passives, 85 C) and at least 1.278 MHz at 1.6 V
(fast transistors, high passives, 85 C). For that the tuning law puts its zero near ground (Ru at
Rt / 5), and the agc's high clamp compares VG4 with a point halfway between VC1 and VC2 taken
through matched followers, because with fast transistors and high passives VC1 - VC2 is only
about 37 mV at 0.4 V (`doc/failures.rst`). With slow transistors and low passives at -20 C the
worse output's THD is within 1% by only 0.03 points at the top of the band and fails the THD row
above it (`doc/crossings.rst`, listed in `signoff/pending`).
`doc/crossings.rst` gives the whole IP over VTUNE and the block benches at the crossings.

The whole `.ci/run` took 213.5 CPU-minutes (12716 s of user time and 95 s of system time) and
35 minutes of wall time on eight cores, with no other simulation of ours beside it, which is
over the 120 CPU-minute budget. The mc bench on the schematic configuration took about 42 of
them and the crossings configuration about 10 (`doc/cpu_time.rst`). `signoff/pending` lists every open row
with its figures.

![OUTI and OUTQ at tt](doc/osc_tt.png)

## Layout

The oscillator core (spice/core.spice: both COAs with their cmfb cells, the quads R1, R3 and R4,
the six integrating capacitors, the kick capacitors, the offset servo, the balanced hold and the
phase-lead resistors) is drawn by `layout/core.tcl` in Magic from the kit's device generators,
and `make layout` writes build/layout/core.gds (never committed). `signoff run
signoff/core.toml` finds it clean in DRC (KLayout's deck and Magic's full rules), matched in LVS,
and extracted with capacitance only; its one row, the core's supply current at its operating
point, is met on the extracted netlist at tt, ss_cold and ff_hot, and the fault F3 (two gates of
the common-centroid quads crossed in the layout script) fails LVS. Area (`core.area_um2`):
684,420 um2, about 1690 x 405 um (`figures:` line of `signoff run signoff/core.toml` in the CI run
of commit 41e68b4).

Floorplan: one horizontal channel of metal3 tracks, one or more a net of the core, with the
all-pass COA (three DOCCIIs, its cmfb and its passives), R1, R3 and the capacitor array above it,
and the integrating COA, R4 and the servo below it, drawn upside down, so COA1 and COA2 are mirror
images about the channel's axis. One DOCCII cell is drawn once and placed six times; its input
followers and Z mirrors are interdigitated finger by finger. Each quad is a 2 x 2 common centroid
(the G1 pair on one diagonal, the cross-coupled G2 pair on the other) with a dummy at each end of
both rows and a substrate ring around it, and the three quads stand in the same orientation.
Each capacitor is a column of one
10 um unit (8 for 1.67 pF, 9 for C2a) with its bottom plate on the COA input; a dummy column of
9 units closes each end of the array, but no dummy row runs above or below it. In every block a
device finger or resistor segment is one generator instance with its own guard ring, its drains
and gates reach metal3 tracks above its row and its sources and body the tracks below, by
straight metal2 columns, and metal4 columns at the block's side are its pins. The twins of the
core (V1, V2, P1/N1, P2/N2, the lead nodes, the trims) run the same length between one VSS and
one VDD track, so both halves see the same wiring.

The benches simulate `layout/extract.tcl`'s netlist: Magic's extraction of the flattened core
with each device's fingers merged into one line (`m` and `mult` both set to the finger count, so
the kit's mismatch keeps the spread of the whole device) and coupling under 0.5 fF dropped; it
held 98.5% of the capacitance of signoff's own extraction when the two were compared (before the
capacitors were resized) and runs about four times faster.

![The drawn core](doc/core_layout.png)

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
| OUTI | output | in-phase output, VMID + 150 mV peak; needs 2 pF to VSS, without a load the buffer rings |
| OUTQ | output | quadrature output, lags OUTI by 90 deg; needs 2 pF to VSS, as OUTI |

## Blocks

The conveyor, the common-mode loop and the resistor quad (doccii, cmfb and quad) are drawn by
hand in xschem, and their schematics `cells/NAME.sch` are their sources. Parallel units of one kit
device are one instance there with `mult`, which the kit's symbols write as both `mult` and `m`.
The other leaf cells are described in `cells/NAME.cir` and typed out as xschem schematics and
symbols by `tools/cir2sch.py`. The build netlists every schematic with xschem into
`build/netlist/NAME.spice`, and checks a typed-out cell against its description and a drawn
cell's ports against the pin order of its symbol. The levels above are SPICE in `spice/`.
The schematics carry the drawn core's wiring as estimated wire loads (`Cwire` capacitors):
`tools/wireloads.py` writes each extracted net's capacitance into the schematic of the cell that
owns it (spice/core.spice, spice/coa.spice, cells/servo.cir and the doccii and cmfb schematics), a
cell's mean over its instances, with couplings of 5 fF and more kept. The netlist that LVS
compares leaves them out.

| block | file | ports | function |
|---|---|---|---|
| doccii | cells/doccii.sch | VDD VSS Y X ZP ZN XREF YREF IB | dual-output CCII with two matched followers (Y to X, YREF to XREF); ZP and ZN are mirror images, each the copy of one follower sourced against the other sunk |
| cmfb | cells/cmfb.sch | VDD VSS OP ON VCM YB REF IB | holds a COA's output common mode at VCM with a loop fast at 2f (REF is the sensed common mode); a replica loop sets the conveyors' Y reference (YB) |
| coa | spice/coa.spice | VDD VSS P N OP ON VCM IB1 IB2 IB3 IB4 TRIM RST | two input conveyors, an output conveyor pair against YB, compensation at the gain node, a cmfb; TRIM moves the N input for the core servo, RST empties the trim while EN is low |
| quad | cells/quad.sch | AP AN P N G1 G2 VSS | four nfet_01v8_lvt W/L 2/4 in triode, cross-coupled |
| quadin | cells/quadin.cir | AP AN P N G1 G2 VSS | R1, the quad at 9/8 of the width (W/L 2.25/4), with C2a at 9/8 of C2b a gain of 9/8 for the all-pass section |
| servo | cells/servo.cir | VDD VSS V1P V1N V2P V2N TRIM1 TRIM2 ENDLY IB | slow differential servo of the core: V1 trims COA2's input, V2 trims COA1's input; until ENDLY, faster hold pairs null each COA against its own output |
| core | spice/core.spice | VDD VSS VCM VC1 VC2 VG4 V1P V1N V2P V2N KICK RST IBD1..IBD6 IBC1 IBC2 IBS | two COAs, quads R1 R3 R4, six MIM columns of 10 um units (8, C2a 9), 11.4 kohm phase lead in series with C4, offset servo, 3 kohm hold of both pairs until the delayed enable, start-up kick; drawn in layout/core.tcl |
| vcm | cells/vcm.cir | VDD VSS VMID VCM IB | VCM = 5/9 VMID for gates |
| tune | cells/tune.cir | VDD VSS VTUNE VCM VC1 VC2 VPRE IB | master loop with replica quad and Rt, VC2 and VPRE replicas, integrator held until VC2 regulates |
| agc | cells/agc.cir | VDD VSS ENDLY SI SQ VSET VMID VC1 VC2 VPRE VG4 IB | peak detectors and replica, OTA with loop zero, clamps (the high one halfway between VC2 and VC1, taken through followers), preset and hold |
| outbuf | cells/outbuf.cir | VDD VSS INP INN VMID OUT ENDLY IB | differential to single-ended, gain 1, DC servo to VMID, shift that tracks a PMOS Vsg |
| bias | cells/bias.cir | VDD VSS EN IBIAS VCM ENDLY ENB IBD1..IBD6 IBC1 IBC2 IBV IBT IBA IBO1 IBO2 IBS | cascode mirrors from 10 uA, delayed enable, supply monitor that restarts the delay after a dip |
| roscoa | spice/roscoa.spice | VDD VSS EN IBIAS VMID VSET VTUNE OUTI OUTQ | the whole IP |
| roscoa (model) | model/roscoa.va | VDD VSS EN IBIAS VMID VSET VTUNE OUTI OUTQ | Verilog-A model of the whole IP, compiled by OpenVAF; its parameters are fitted at each corner by the model bench (`benches/model.py`) |

## Use

```
make sim     # osc bench at tt, writes doc/osc_tt.png and doc/startup_tt.png
make model   # the Verilog-A model, compiled by OpenVAF into build/model/roscoa.osdi
make records # the model bench at every corner, then the tuning curve and 2 ms spectra on the model (not in CI)
make layout  # the core's GDS and extracted netlist under build/layout
make layout-png  # doc/core_layout.png from the built layout (KLayout's Python module)
make wireloads  # the schematics' estimated wire loads from the drawn core's extraction
make test    # netlists from the schematics, wire loads checked against the layout, pytest, signoff run, pending list
make crossings  # block benches at the crossings, the whole IP over VTUNE at the passive ones (not in CI)
```

`make test` needs ngspice, xschem, Magic, OpenVAF, the sky130A kit under `PDK_ROOT` and `signoff`, the project's
sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. Items that are
not met yet are listed with their reasons in `signoff/pending`, which `make test` prints.

## Documents

- `doc/datasheet.rst`: pins, conditions, every figure with its source and run, curves, and notes
  on integration.
- `doc/design_review.rst`: the review findings, their fixes and the rows that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/cpu_time.rst`: the CPU time of each bench.
- `doc/crossings.rst`: the block benches and the whole IP at the crossings.
- `doc/tuning_curve.csv`, `doc/spectra_tt.csv`: the records of `make records`, on the model.
