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
