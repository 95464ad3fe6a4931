Crossings
=========

The specification's ranges allow corners that the sign-off's locked corners do not run: slow
transistors that are cold at the high supply, fast ones that are hot at the low supply, and
passives that move against the transistors. We run the block benches and the whole IP there.

Block benches
-------------

Each block bench (quad, coa, tune, agc, outbuf) ran once at four crossings with ``make
crossings`` on the circuit of commit d78d45a, on the schematic netlists with their estimated wire
loads. The slow-and-cold run is ss_cold with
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
     - **19.3**
     - **25.5**
     - **21.7**
     - **23.0**
   * - coa_phase (10 deg)
     - -2.8
     - -6.2
     - -4.2
     - -4.8
   * - coa_current (15 uA)
     - 22.3
     - 29.8
     - 21.4
     - 30.7
   * - coa_thd (0.2%)
     - 0.152
     - 0.159
     - 0.188
     - 0.131
   * - coa_hd2 (2%)
     - 0.77
     - 0.92
     - 0.90
     - 0.83
   * - coa_balance (2%)
     - -0.20
     - -0.11
     - -0.19
     - -0.11
   * - tune_g_mid (14.1 to 22.3 uS)
     - 16.9
     - 21.5
     - **24.6**
     - 14.8
   * - tune_headroom (1.61 V)
     - 1.506
     - 1.544
     - 1.512
     - 1.501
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

- ``tune_g_mid`` gives 24.6 uS with slow transistors and low passives, because Rt is low there.
  The locked corners tie res and cap to the transistors, so no sign-off row covers this case,
  and it is listed in ``signoff/pending`` as ``crossing-tune-low-passives``.

No block stopped working at a crossing.

The whole IP at the passive crossings
-------------------------------------

``signoff/crossings.toml`` runs the whole IP, the core as drawn and extracted, at the four
crossings of passives against transistors: ss at 1.71 V with res and cap low and ff at 1.89 V
with res and cap high, each at -20 and 85 C (``ss_cold_low_rc``, ``ss_hot_low_rc``,
``ff_cold_high_rc``, ``ff_hot_high_rc``). Its ends bench starts the IP from EN at VTUNE = 0.4 V
for 100 us and at 1.6 V for 70 us with the osc bench's sources and loads. Its rows hold the
worse output's amplitude over the last 10 cycles to 120 to 180 mV at both ends, the frequency at
0.4 V to at most 0.8 MHz and that at 1.6 V to at least 1.25 MHz. CI runs it with the other
configurations. In the whole sign-off run of commit 96826b9 (``.ci/run`` on a fresh clone):

.. list-table::
   :header-rows: 1

   * - crossing
     - VTUNE = 0.4 V
     - VTUNE = 1.6 V
   * - ss, low passives, -20 C
     - 0.741 MHz, 137.1 mV
     - 1.954 MHz, 142.7 mV
   * - ss, low passives, 85 C
     - 0.768 MHz, 140.1 mV
     - 2.065 MHz, 143.9 mV
   * - ff, high passives, -20 C
     - 0.407 MHz, 165.8 mV
     - 1.292 MHz, 163.1 mV
   * - ff, high passives, 85 C
     - 0.402 MHz, 138.8 mV
     - 1.278 MHz, 142.9 mV

The cycle-by-cycle amplitude spreads by at most 1.7% over the last 10 cycles of each run. The
agc's high clamp holds VG4 at most halfway from VC2 to VC1. The band's ends keep 4.0% of room at
the bottom (slow transistors, low passives, 85 C) and 2.3% at the top (fast transistors, high
passives, 85 C).

``make crossings`` also starts the IP at six tuning voltages between the ends, 100 us each, at
the same four crossings (``benches/sweep.sp``). Every run regulated: the cycle-by-cycle amplitude
spreads by at most 0.96% over the last 10 cycles, OUTI lies between 135.7 and 143.7 mV and OUTQ
between 143.8 and 164.9 mV. Frequency and the worse output's THD, from ``make crossings`` on the
circuit of commit d78d45a:

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - ss, low, -20 C
     - ss, low, 85 C
     - ff, high, -20 C
     - ff, high, 85 C
   * - 0.5
     - 0.881 MHz, 0.64%
     - 0.918 MHz, 0.34%
     - 0.494 MHz, 0.48%
     - 0.487 MHz, 0.33%
   * - 0.6
     - 1.013 MHz, 0.74%
     - 1.059 MHz, 0.40%
     - 0.577 MHz, 0.38%
     - 0.571 MHz, 0.28%
   * - 0.8
     - 1.254 MHz, 0.97%
     - 1.319 MHz, 0.50%
     - 0.737 MHz, 0.35%
     - 0.731 MHz, 0.26%
   * - 1.0
     - 1.466 MHz, **1.24%**
     - 1.548 MHz, 0.65%
     - 0.888 MHz, 0.40%
     - 0.882 MHz, 0.33%
   * - 1.2
     - 1.652 MHz, **1.54%**
     - 1.748 MHz, 0.83%
     - 1.031 MHz, 0.49%
     - 1.023 MHz, 0.33%
   * - 1.4
     - 1.815 MHz, **1.91%**
     - 1.920 MHz, **1.05%**
     - 1.166 MHz, 0.59%
     - 1.156 MHz, 0.40%

With slow transistors and low passives the worse output's THD rises with frequency: at -20 C it
is 0.97% at 1.254 MHz (VTUNE = 0.8 V), so at the top of the band it is within 1% by only 0.03
points, and above the band it fails the THD row, 1.24% at 1.466 MHz and up to 1.91% at 1.815 MHz.
The bands bench, run once at that crossing with ``signoff sim`` (through
``build/crossings/crossings.toml``, which ``make crossings`` writes), gave 0.95% at 1.244 MHz,
settled, at its top end. The
quadrature error at the swept points inside the band lies between -2.29 and 1.85 deg, and
reaches 2.72 deg at 1.254 MHz and 5.20 deg at 1.815 MHz, above the band. The sign-off's band
rows are not judged at the crossings.

Starts at the crossings, on the extracted core. The start and restart benches (VTUNE = 1.0 V)
ran once at each passive crossing with ``signoff sim`` on the circuit of commit d78d45a. Every
start, EN toggle and supply dip regulated, within 14.0 to 19.1 us to half amplitude. The largest
excursion of a core node from VCM after EN or a supply ramp was 167, 188, 107 and 131 mV
(ss low -20 C, ss low 85 C, ff high -20 C, ff high 85 C), so at ss with low passives at 85 C it
exceeds the 175 mV of the ``core_window`` row for a moment. The same decks at VTUNE = 0.4 V at
ff with high passives and -20 C (hand runs at commit 42de67d, before the tuning law's change)
regulated after a supply ramp, an EN toggle and a dip within 29.6, 28.7 and 27.1 us, with an
excursion of 189 mV at the release. Both misses are listed in ``signoff/pending`` as
``crossing-core-window``.
