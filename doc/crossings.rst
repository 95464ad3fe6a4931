Crossings
=========

The specification's ranges allow corners that the sign-off's locked corners do not run: slow
transistors that are cold at the high supply, fast ones that are hot at the low supply, and
passives that move against the transistors. We run the block benches and the whole IP there.

Block benches
-------------

Each block bench (quad, coa, tune, agc, outbuf) ran once at four crossings with ``make
crossings`` at commit 42de67d, on the schematic netlists. The slow-and-cold run is ss_cold with
``--at vdd=1.89``, the fast-and-hot run is ff_hot with ``--at vdd=1.71``, and the two passive
crossings are corners of their own in ``build/crossings/crossings.toml``: ss at -20 C and 1.71 V
with res and cap low, and ff at 85 C and 1.89 V with res and cap high.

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
     - 147.6
     - 149.1
     - 147.4
   * - agc_ripple (0.8 mV)
     - 0.15
     - 0.16
     - 0.18
     - 0.12
   * - agc_margin (45 deg)
     - 55.8
     - 54.1
     - 53.6
     - 54.1

Misses, in bold, are the same rows that miss at the sign-off's own corners (``quad_hd3`` and
``coa_gain``, both in ``signoff/pending``), and one that only a crossing shows:

- ``tune_g_mid`` gives 23.9 uS with slow transistors and low passives, because Rt is low there.
  The locked corners tie res and cap to the transistors, so no sign-off row covers this case,
  and it is listed in ``signoff/pending`` as ``crossing-tune-low-passives``.

No block stopped working at a crossing.

The whole IP at the passive crossings
-------------------------------------

``signoff/crossings.toml`` runs the whole IP, the core as drawn and extracted, at the four
crossings of passives against transistors: ss at 1.71 V with res and cap low and ff at 1.89 V
with res and cap high, each at -20 and 85 C (``ss_cold_low_rc``, ``ss_hot_low_rc``,
``ff_cold_high_rc``, ``ff_hot_high_rc``). Its ends bench starts the IP from EN at VTUNE = 0.4 V
for 100 us and at 1.6 V for 70 us with the osc bench's sources and loads, and its rows hold the
worse output's amplitude over the last 10 cycles to 120 to 180 mV at both ends. CI runs it with
the other configurations. In the whole sign-off run of commit 03b9896 (``.ci/run`` on a fresh
clone), with the frequencies that the bench prints beside the rows:

.. list-table::
   :header-rows: 1

   * - crossing
     - VTUNE = 0.4 V
     - VTUNE = 1.6 V
   * - ss, low passives, -20 C
     - 0.753 MHz, 137.2 mV
     - 1.905 MHz, 142.4 mV
   * - ss, low passives, 85 C
     - 0.780 MHz, 140.1 mV
     - 2.015 MHz, 144.1 mV
   * - ff, high passives, -20 C
     - 0.418 MHz, 165.6 mV
     - 1.250 MHz, 163.1 mV
   * - ff, high passives, 85 C
     - 0.412 MHz, 138.8 mV
     - 1.237 MHz, 142.7 mV

The cycle-by-cycle amplitude spreads by at most 1.6% over the last 10 cycles of each run. The
agc's high clamp holds VG4 at most halfway from VC2 to VC1, which with fast transistors and high
passives at 0.4 V is 18 mV above VC2.

``make crossings`` also starts the IP at six tuning voltages between the ends, 100 us each, at
the same four crossings (``benches/sweep.sp``). Every run regulated: the cycle-by-cycle amplitude
spreads by at most 0.95% over the last 10 cycles, OUTI lies between 135.7 and 143.5 mV and OUTQ
between 144.1 and 164.8 mV. Frequency and the worse output's THD, from ``make crossings`` at
commit 42de67d:

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - ss, low, -20 C
     - ss, low, 85 C
     - ff, high, -20 C
     - ff, high, 85 C
   * - 0.5
     - 0.883 MHz, 0.64%
     - 0.920 MHz, 0.38%
     - 0.499 MHz, 0.47%
     - 0.492 MHz, 0.32%
   * - 0.6
     - 1.006 MHz, 0.73%
     - 1.052 MHz, 0.38%
     - 0.576 MHz, 0.38%
     - 0.570 MHz, 0.29%
   * - 0.8
     - 1.233 MHz, 0.95%
     - 1.296 MHz, 0.49%
     - 0.726 MHz, 0.34%
     - 0.719 MHz, 0.27%
   * - 1.0
     - 1.434 MHz, **1.20%**
     - 1.513 MHz, 0.62%
     - 0.867 MHz, 0.38%
     - 0.861 MHz, 0.38%
   * - 1.2
     - 1.612 MHz, **1.47%**
     - 1.705 MHz, 0.79%
     - 1.002 MHz, 0.47%
     - 0.995 MHz, 0.34%
   * - 1.4
     - 1.769 MHz, **1.79%**
     - 1.872 MHz, 0.98%
     - 1.129 MHz, 0.56%
     - 1.120 MHz, 0.38%

With slow transistors and low passives the IP runs far above the band from VTUNE = 1.0 V up,
and there the worse output's THD exceeds 1% at -20 C, and the quadrature error reaches 3.4 to
5.0 deg (1.43 to 1.77 MHz). At the swept points inside the band the error lies between -2.3 and
2.6 deg. The sign-off's band rows are not run at the crossings.

Starts at the crossings, on the extracted core. The start and restart benches (VTUNE = 1.0 V)
ran once at each passive crossing with ``signoff sim`` at commit 42de67d. Every start, EN
toggle and supply dip regulated, within 14.1 to 19.3 us to half amplitude. The largest
excursion of a core node from VCM after EN or a supply ramp was 163, 182, 107 and 130 mV
(ss low -20 C, ss low 85 C, ff high -20 C, ff high 85 C), so at ss with low passives at 85 C it
exceeds the 175 mV of the ``core_window`` row for a moment. The same decks at VTUNE = 0.4 V at
ff with high passives and -20 C (hand runs) regulated after a supply ramp, an EN toggle and a
dip within 29.6, 28.7 and 27.1 us, with an excursion of 189 mV at the release. Both misses are
listed in ``signoff/pending`` as ``crossing-core-window``.
