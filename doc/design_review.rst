Design review
=============

The plan was reviewed once before any circuit existed, and a second time later from the
specification and the plan alone. Each finding below gives the failing case, how severe it was,
what the design does about it, and the row or run that covers it. Rows are those of
``signoff/roscoa.toml`` and its included limits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A single-ended quad loads its driver with g1 + g2, four to five times G, so each COA had to
       deliver about 40 uA peak and the IP needed over 950 uA.
     - high
     - Balanced core at 75 mV a side and 2 pF a side. COA output branches are sized from
       (g1 + g2) v at the top of the band.
     - ``supply`` row; ``coa`` bench (``ipk_ua``)
   * - 2
     - The quads multiply a COA's offset by (g1 + g2)/(g1 - g2), about 4 to 9, giving 70 mV
       (3 sigma) on an output against 15 mV.
     - high
     - Each output buffer has a slow DC servo to VMID at its pin. The core's own offset only
       eats into the triode margin of VC2.
     - ``offset_i`` and ``offset_q`` rows (30 samples); ``start`` bench at ss_cold
   * - 3
     - K/C spreads 2.4 times over the corners, so a tuning voltage on the gates alone put
       f(1.0 V) outside the band at tt and ff_cold.
     - high
     - Master loop in ``tune``: a replica quad is forced to (VTUNE - V0)/Rt, so mobility drops
       out and only the poly resistor and MIM spreads remain. Quadrature, THD and amplitude are
       judged at VTUNE = 1.0 V.
     - ``tuning_low``, ``tuning_high``, ``function`` rows; ``tune`` bench at every corner
   * - 4
     - The integrator's phase error is about (C_node/C4)/A. A = 40 dB at 1.25 MHz gave 0.96 deg at
       1 MHz against 0.7 allowed.
     - medium
     - The COA needs A(1.25 MHz) of at least 46 dB with at most 10 deg excess phase.
     - ``quadrature`` row; ``coa`` bench (``a_db``, ``phase_deg``)
   * - 5
     - With one side of a quad at a fixed reference, the mobility term leaves HD2, about 1.1% at
       ss_cold from R4 alone.
     - medium
     - Quads are driven differentially between COA virtual grounds.
     - ``thd`` row at every corner; ``quad`` bench (``hd2_pct``, ``hd3_pct``)
   * - 6
     - An absolute VG4 preset latched the core at ff_hot (G4 = -1.5 G), and with a supply ramp
       and EN high VG4 started at 0 V and took about 1 ms to recover.
     - high
     - The preset VPRE = VC2 - d comes from ``tune``, so it follows the corner. A delayed enable
       holds VG4 at VPRE on EN and at power-up, and VG4 is clamped between VC2 - dmax and
       VC1 - 20 mV.
     - ``startup_oscillation`` row (supply ramp, EN high, from zero); ``t90_us`` in ``osc``
   * - 7
     - The output loads returned into VMID gave 24 mV of ripple on it and -10 deg of apparent
       quadrature error in single-ended readings.
     - medium
     - Loads are 2 pF to VSS, VMID has 100 pF, and every figure is taken on OUT - VMID at the
       pins.
     - ``osc`` bench sources and loads; ``tests/test_sine.py``
   * - 8
     - VTUNE on a gate can't span 0.4 to 1.6 V at 1.71 V: at 0.4 V an nfet carries 30 nA at ss,
       -20 C.
     - high
     - VTUNE enters through a res_high_po resistor Rt into a node held near V0 = 0.2 V.
     - ``tune`` bench (``dvc_lo_mv``, ``dvc_hi_mv``) at every corner
   * - 9
     - CI needed 75 long oscillator runs (112 CPU-minutes), and the first mirror fault either
       stopped the oscillator or failed the wrong row.
     - medium
     - The band-end runs are short and give frequency only, and the fault on the COA is a Z
       mirror ratio caught by an AC row of the ``coa`` bench. Bench times are recorded.
     - ``doc/cpu_time.rst``; the fault entry is not built yet (``signoff/pending``)
   * - 10
     - A sustained squeg of the amplitude loop (envelope swinging 20% at 100 kHz) reads 0% drift
       when each 10-cycle window holds a whole envelope period.
     - medium
     - The ``osc`` bench also prints the peak-to-peak spread of the cycle-by-cycle amplitude over
       the last 20 cycles, held to 2% at every corner.
     - ``osc_spread`` row; ``tests/test_sine.py`` (squegging record)
   * - 11
     - Quadrature, THD and amplitude are judged only at VTUNE = 1.0 V, which at ss_hot is about
       0.79 MHz, so the top of the band at slow corners is never checked.
     - medium
     - Settled runs at the VTUNE that gives 0.8 and 1.25 MHz at each corner, with the same limits.
     - not built yet (``signoff/pending``)
   * - 12
     - A peak detector on the core pairs regulates amplitude plus core offset, so a 10 mV COA
       offset gives 110 mV at the output, which no corner run sees.
     - medium
     - The detector takes OUTI and OUTQ after the servo. The ``mc`` bench prints the amplitude of
       both outputs, held to 120 to 180 mV over 30 samples.
     - ``mc_amplitude`` row

Review of the first circuit
---------------------------

The plan was reviewed again after the first circuit, from the waveforms of its whole sign-off run
and hand re-runs (mismatch sample 1 and the tt start with the core and tune nodes saved). The
findings are numbered on from the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Mismatch sample 1 settled with V2+ at 1.50 V and V2- at 0.29 V, R1's devices on V2+
       saturated and the core's DC loop without gain: a second, railed DC state, reached by 23
       of 30 samples and by the supply-ramp start at four corners.
     - high
     - The conveyor followers are 13/1 (Y-to-X offset about 7 mV sigma against 18 mV). A slow
       servo trims COA2's input from V1 and COA1's input from V2. About 5 kohm across each output
       pair holds the core inside the triode window until the delayed enable, and the agc's high
       clamp keeps G4 above G/2, so the quads never multiply the offsets by more than about 10.
     - ``mc`` rows over 30 samples; ``start`` bench (``core_excursion_mv``, ``t_osc_us``) and
       ``restart`` bench at every corner; ``stab`` (``servo_i``, ``servo_q``)
   * - 14
     - tune's start-up was a limit cycle: VC1 swung between 0.9 and 1.8 V for 6 us after EN,
       taking every quad out of triode, which the linearised stab bench could not see.
     - high
     - VPRE has a replica of its own, so the agc's preset charge no longer pulls on VC2, and the
       VC1 integrator is held until the VC2 replica regulates.
     - ``tune_startup`` row (``vc1_excursion_mv``) and ``startup`` row at every corner
   * - 15
     - The core ran 13% below G/(2 pi C) at 1.0 V and 17 to 18% below at 1.6 V, so f(1.6 V) was
       1.15 MHz at ss_hot, and 0.4 V gave 0.10 to 0.25 MHz, too slow to regulate.
     - high
     - The tuning law is re-centred with V0 near -0.08 V and the measured losses.
     - ``tuning_low``, ``tuning_high``, ``amplitude_ends`` rows; ``bands`` bench
   * - 16
     - At ff_cold OUTI was flat-topped and asymmetric (+140 and -125 mV, 6.7%), so one side of
       the core left its linear range.
     - high
     - The COA's two outputs are made alike and its common-mode loop holds the 2f term
       (``coa`` rows); the buffer meets its own share.
     - ``thd`` row at every corner; ``outbuf_thd``; ``coa`` rows
   * - 17
     - A supply dip to 1.2 V for 2 us at ss_cold left the delayed enable high while VC1 - VC2
       collapsed, so tune re-settled with the core unheld.
     - high
     - A supply monitor in ``bias`` (0.7 VDD against VCM plus an nfet_01v8_lvt threshold)
       empties the delay node as EN does, so a dip restarts the whole sequence.
     - ``restart_dip`` row at every corner
   * - 18
     - With f(1.6 V) of 1.35 MHz at ss_hot and V0 near -0.25 V, f(0.4 V) was 0.80 to 0.83 MHz at
       ff_cold, and the rows at 1.0 V move up to 1.4 MHz at ff_cold.
     - medium
     - V0 near -0.1 V; the band ends are judged at the VTUNE that gives 0.8 and 1.25 MHz at
       each corner, found by a short search.
     - ``bands`` bench: ``band_frequency_low``, ``band_frequency_high``, ``band_quadrature``,
       ``band_thd``, ``band_amplitude``
   * - 19
     - The block rows were looser than the THD shares: 5 mV of VG4 ripple gives 0.35 to 0.58% of
       HD3 against a 0.1% share, the buffer row allowed 0.2% and the COA had no THD row.
     - medium
     - ``agc_ripple`` is 0.8 mV, ``outbuf_thd`` 0.1%, ``quad_hd3`` 0.2%, and the COA has THD,
       balance and HD2 rows at its 0.2% share.
     - those rows at every corner
   * - 20
     - Each core node carried 5 to 8% HD2 on its own and the halves differed by up to 14% in
       swing, so the balanced cancellation left 0.73% HD2 on V1, and -12 mV and +31 mV of
       systematic offset.
     - high
     - Both COA outputs through alike paths and a common-mode loop fast at 2f; the core servo
       takes out the systematic offset.
     - ``coa`` rows; ``thd`` row at every corner
   * - 21
     - At VTUNE = 0.4 V at tt the amplitude loop let go (264 and 327 mV, 6.9% THD), because
       VC1 - VC2 of 28 mV lay under the agc's high clamp at VC1 - 40 mV.
     - high
     - The re-centred law keeps VC1 - VC2 at 44 mV or more there, and the high clamp is set
       between VC2 and VC1 rather than from VC1.
     - ``amplitude_ends`` row at every corner

Review of the compensation changes
----------------------------------

Four changes were reviewed from the specification and the plan alone before they were kept: a
phase lead of about 3 kohm in series with each integrating capacitor, the all-pass section at a
gain of 9/8 (R1 and C2a at 9/8 of R3 and C2b), hold pairs in the core servo, and a restart in the
agc that acts only while INT is above VPRE. The review ran nothing. The findings are numbered on.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The lead matches the integrator's 1/A lag only while A falls as 1/f, and corners that
       pair fast transistors with high Rz C4 (or slow with low) could over- or under-compensate.
     - medium
     - Kept. The lead and the lag both grow with frequency, and the quadrature is judged at 1.0 V
       and at both band ends at every corner. The whole IP was not run at the crossings of
       transistors and passives; ``make crossings`` runs the block benches only.
     - ``quadrature``, ``band_quadrature``, ``quadrature_mismatch`` rows
   * - 23
     - The lead changes COA2's feedback near 27 MHz, where its margin is decided, and the node
       between C4 and Rz is no longer a virtual ground for the capacitor's bottom plate.
     - medium
     - The stab bench's integrator fixture and whole-core fixture carry Rz. The plate that faces
       that node is a matter for the drawn core and its extraction.
     - ``stability`` row (``pm_coa2_dm_deg``) at every corner
   * - 24
     - The lead and the 9/8 gain move the frequency at one VTUNE and are not in the plan's
       model.
     - medium
     - Tuning rows and the band-end search run at every corner. The model must carry Rz and the
       9/8 ratio when it is built.
     - ``tuning_low``, ``tuning_high``, ``bands`` rows; ``model_agreement`` (pending)
   * - 25
     - The 9/8 gain departs from the plan's equal capacitors and identical quads, and a mismatch
       between G1/G3 and C2a/C2b would split the all-pass pole and zero.
     - low
     - R1 keeps the quad's length and C2a is 9/8 of C2b in area, so the two ratios track. When
       the core is drawn, R1 and C2a should be 9 units against 8.
     - ``amplitude``, ``mc_amplitude``, ``band_amplitude`` rows
   * - 26
     - A fixed 9/8 cannot follow a loss that changes with corner and frequency, and R1 and C2a
       load COA2 12.5% more.
     - medium
     - Both outputs are judged at 1.0 V, at 0.4 and 1.6 V and at both band ends at every corner,
       and THD at ff_cold, where the output stage once flat-topped. G4 at the oscillation
       condition moves from about 1.16 to 1.03 G, nearer the middle of the agc's range.
     - ``amplitude``, ``amplitude_ends``, ``band_amplitude``, ``thd``, ``band_thd`` rows
   * - 27
     - The hold pairs close new loops during the hold, and their charge at release and leakage
       at 85 C could add offset.
     - medium
     - In the hold each COA sits at its output limit, so the loop acts as a slewing integrator
       until the trim nears its null; the stab bench, which linearises about one operating
       point, does not cover it. The starts are judged on their waveforms at every corner and
       under mismatch instead. Trim nodes before and after release were read only in hand runs
       of one mismatch sample.
     - ``core_window``, ``startup_oscillation``, ``restart_toggle``, ``restart_dip``,
       ``offset_i``, ``offset_q``, ``mc_amplitude`` rows
   * - 28
     - The restart's comparator sits at its threshold once INT is preset, and could chatter.
     - low
     - Kept without hysteresis. Chatter would hold INT at VPRE, as the restart did before. A
       forced dead start with INT at its minimum-G4 clamp was not run as a case of its own.
     - ``restart_toggle``, ``restart_dip`` rows; mismatch run
   * - 29
     - The lead and the 9/8 gain make up for a COA at 22 to 30 dB against the plan's 46 dB, and
       would need re-deriving if the COA changed.
     - medium
     - ``coa_gain`` stays in ``signoff/pending`` with the gain achieved and the reason.
     - ``coa_gain`` row (pending)

Review of the changes for the drawn core
----------------------------------------

The drawn core was reviewed once more from the specification and the plan alone, against four
changes that its extracted runs needed: 10 um capacitor units (1.67 pF a side), the phase-lead
resistor raised from about 3 to 7.3 kohm, about 100 kohm in series with each trim capacitor, and
the benches simulating the project's merged extraction. The lead's later steps to 10.5 and
11.4 kohm and the hold switches at twice the width came after this review and were not reviewed
again. The findings and what the design does about them follow. Figures are from the extracted core in the
whole sign-off run named in the README unless a run is named here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The top of the band has under 2% of margin at ss_cold, and the plan names ss_hot as the
       top-of-band corner.
     - medium
     - Judged at all five corners on the extracted core, not at ss_cold alone.
     - ``tuning_high``, ``band_frequency_high`` rows
   * - 31
     - Smaller capacitors raise f(0.4 V) too, towards the 0.8 MHz row at ff_cold, and the
       VTUNE = 1.0 V rows at ff_cold move above the 1.25 MHz at which the COA was budgeted.
     - medium
     - f(0.4 V) is judged at every corner, and the coa bench judges its gain and excess phase at
       1.4 MHz, the highest frequency a row at 1.0 V reaches.
     - ``tuning_low``, ``function``, ``coa_gain`` (pending), ``coa_phase`` rows
   * - 32
     - C2a/C2b = 9/8 departs from the plan's equal capacitors and splits the outputs by about 6%
       unless the COA's loss takes it back.
     - low
     - Kept from the earlier change (findings 24 to 26) and drawn as 9 units against 8; both
       outputs' amplitudes are judged.
     - ``amplitude``, ``amplitude_ends``, ``band_amplitude``, ``mc_amplitude`` rows
   * - 33
     - The lead follows the poly and MIM spread and temperature, not the COA gain, so it cannot
       track the lag over the corners and the band.
     - medium
     - The lead was sized from the spread of the error over the band (1.0 deg at 0.8 MHz to
       3.0 deg at 1.31 MHz with 7.3 kohm) to split it about zero; the error is judged at 1.0 V
       and at both band ends at every corner.
     - ``quadrature``, ``band_quadrature`` rows
   * - 34
     - A lead sized on the extraction would over-correct the schematic's mismatch run.
     - low
     - Does not arise: the mismatch run instantiates the core, so it simulates the extracted
       netlist, as every bench that instantiates the core does. Only the stab bench rebuilds the
       core from its schematic pieces, to cut its loops.
     - ``quadrature_mismatch`` row
   * - 35
     - The hold loop's margin with the trim resistor's zero near 270 kHz may still be short, and
       the fix was shown at one VTUNE.
     - medium
     - The stab bench linearises about one operating point and does not see the slewing hold
       loop (finding 27). Starts, toggles and dips are judged on their waveforms at every corner,
       and the band ends settle from their own starts. Hand runs at VTUNE = 0.4 and 1.0 V showed
       the hold settling within about 6 us.
     - ``core_window``, ``startup_oscillation``, ``restart_toggle``, ``restart_dip``,
       ``tuning_low``, ``amplitude_ends`` rows
   * - 36
     - The servo's current now reaches the COA input through 100 kohm, so a step at the release
       and ripple at 1f and 2f grow.
     - medium
     - The running servo's input is filtered by its prefilter (pole near 160 kHz); THD and
       offsets are judged at every corner and under mismatch.
     - ``thd``, ``thd_mismatch`` (pending), ``offset_i``, ``offset_q`` rows
   * - 37
     - The trimmed Y input now sits behind 100 kohm, so couplings into it can close loops and the
       two input conveyors see unequal Y impedance.
     - medium
     - Couplings to the trim nets are kept in the extraction (they are larger than 0.5 fF). THD
       under mismatch, which this imbalance would raise, is open.
     - ``thd``, ``thd_mismatch`` (pending), ``stability`` rows
   * - 38
     - m on the kit's subcircuit, and mult as well, could drop or double a device.
     - high
     - A hand run compared one line with m = mult = 4 against four separate fingers: the same
       drain current to six digits. The kit uses mult only in its mismatch terms,
       1/sqrt(l w mult). The spread over seeds was not compared in a bench of its own.
     - whole-IP ``supply`` row (708 uA on both netlists)
   * - 39
     - Dropping couplings under 0.5 fF may remove a large share of the capacitance on the nodes
       that matter.
     - medium
     - 98.5% of signoff's own extraction is kept in total, and the virtual grounds and outputs
       kept within 1 to 2% of it (P1 584 against 589 fF, V1P 698 against 710 fF). The full
       per-finger extraction was run once through the osc bench at tt before the capacitors were
       resized, not at ss_cold or ss_hot.
     - ``pex`` check in ``signoff run signoff/core.toml``
   * - 40
     - Which netlist signoff judges, and whether the merge is checked against the layout.
     - medium
     - The core carries ``extracted`` in both configurations. signoff's pex check holds that
       netlist to the schematic and to at least half of Magic's own capacitance; its lvs check
       holds the layout to the schematic.
     - ``lvs`` and ``pex`` checks
   * - 41
     - The plan still shows 2 pF, equal capacitors and no lead, hold or trim resistor, and the
       model must carry them.
     - low
     - The plan is the specification owner's. The model, when it is built, takes its parameters
       from the present circuit.
     - ``model_agreement`` (pending)

The whole IP at the crossings
-----------------------------

Found by the first whole-IP runs at the crossings of passives against transistors
(``signoff/crossings.toml``), not by a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - ff, high passives, -20 C, VTUNE = 0.4 V: the agc's high clamp sat above VC1, and the core
       railed at the release.
     - high
     - VG4's follower compared with a tap halfway between VC1's and VC2's followers.
     - ``crossing_amplitude_low``, ``crossing_amplitude_high``
   * - 44
     - ff, high passives, VTUNE = 1.6 V: 1.237 MHz at 85 C against 1.25.
     - medium
     - Ru at Rt / 5, the law's zero near ground, wider span; Rt 7% shorter.
     - ``crossing_tuning_high``, ``crossing_tuning_low``

The schematic against the drawn core
------------------------------------

Found by the first mismatch run with every block on its schematic
(``signoff/roscoa_schematic.toml``), not by a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The core's schematic had none of the drawn core's wiring: schematic quadrature under
       mismatch -7.75 deg.
     - high
     - Each extracted net's capacitance in its cell's schematic (``tools/wireloads.py``).
     - ``quadrature_mismatch_schematic``, ``make check-wireloads``
