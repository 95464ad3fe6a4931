Crossings
=========

The specification's ranges allow corners that the sign-off does not run: slow transistors that are
cold at the high supply, fast ones that are hot at the low supply, and passives that move against
the transistors. We ran each block bench (quad, coa, tune, agc, outbuf) once at each of these with
``make crossings`` on the schematic netlists of the committed circuit. The slow-and-cold run is
ss_cold with ``--at vdd=1.89``, the fast-and-hot run is ff_hot with ``--at vdd=1.71``, and the two
passive crossings are corners of their own in ``build/crossings/crossings.toml``: ss at -20 C and
1.71 V with res and cap low, and ff at 85 C and 1.89 V with res and cap high. The whole IP was not
run at the crossings.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_cold, 1.89 V
     - ff_hot, 1.71 V
     - ss, low passives
     - ff, high passives
   * - quad_hd2 (0.05%)
     - 0.00006
     - 0.00011
     - 0.00006
     - 0.00011
   * - quad_hd3 (0.2%)
     - **0.41**
     - **0.34**
     - **0.41**
     - **0.34**
   * - coa_gain (46 dB)
     - **22.6**
     - **29.5**
     - **25.6**
     - **26.3**
   * - coa_phase (10 deg)
     - 5.7
     - 5.2
     - 5.2
     - 5.6
   * - coa_current (15 uA)
     - 22.3
     - 29.8
     - 21.4
     - 30.7
   * - coa_thd (0.2%)
     - 0.142
     - 0.106
     - 0.190
     - 0.092
   * - coa_hd2 (2%)
     - 0.82
     - 0.88
     - 0.90
     - 0.83
   * - coa_balance (2%)
     - -0.02
     - -0.08
     - 0.00
     - -0.10
   * - tune_g_mid (14.1 to 22.3 uS)
     - 16.4
     - 20.9
     - **23.9**
     - 14.4
   * - tune_headroom (1.61 V)
     - 1.499
     - 1.527
     - 1.501
     - 1.490
   * - tune_vcm (0.45 to 0.6 V)
     - 0.525
     - 0.475
     - 0.475
     - 0.525
   * - outbuf_gain (2%)
     - -0.20
     - -0.07
     - 0.36
     - -0.66
   * - outbuf_thd (0.1%)
     - 0.055
     - 0.025
     - 0.071
     - 0.041
   * - outbuf_offset (5 mV)
     - -1.48
     - -0.14
     - -2.29
     - 0.51
   * - outbuf_margin (45 deg)
     - 77.7
     - 59.1
     - 57.0
     - 78.6
   * - agc_amplitude (139.5 to 160.5 mV)
     - 149.0
     - 147.9
     - 149.1
     - 147.8
   * - agc_ripple (0.8 mV)
     - 0.13
     - 0.14
     - 0.15
     - 0.11
   * - agc_margin (45 deg)
     - 54.7
     - 53.3
     - 52.7
     - 53.0

Misses, in bold, are the same rows that miss at the sign-off's own corners (``quad_hd3`` and
``coa_gain``, both in ``signoff/pending``), and one that only a crossing shows:

- ``tune_g_mid`` gives 23.9 uS with slow transistors and low passives, because Rt is low there.
  With the MIM low as well, the whole IP would run faster at VTUNE = 1.0 V than at any locked
  corner; it was not run there. The locked corners tie res and cap to the transistors, so no
  sign-off row covers this case, and it is listed in ``signoff/pending`` as
  ``crossing-tune-low-passives``.

No block stopped working at a crossing.
