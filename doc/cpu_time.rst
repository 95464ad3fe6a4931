Bench CPU time
==============

The whole ``signoff run signoff/roscoa.toml`` of the circuit as it now stands (schematic
netlists, seven cores, other simulations running beside it for part of the time) took
10262 s of user time, that is 171 CPU-minutes, and 28 minutes 48 s of wall time. That is over the
100 CPU-minute budget, and it is listed in ``signoff/pending``. The table gives, for each bench,
the wall time from each run's deck to its last file, added up over the runs of that bench; with
one ngspice thread a run this is close to its CPU time, but runs that shared a busy core read
high. The two command benches (stab and bands) write their decks elsewhere, so their time is
estimated from single runs at tt.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in a whole run
     - seconds, summed
   * - mc
     - 30 samples at tt, 80 us each
     - 2324
   * - osc
     - 5 corners, 120 + 100 + 70 us
     - 1027
   * - restart
     - 5 corners, two 90 us runs
     - 914
   * - coa
     - 5 corners, AC, DC and a distortion transient
     - 895
   * - bands
     - 5 corners, two 40 us searches and two 120 us settled runs
     - about 650 (127 to 139 s a corner)
   * - stab
     - 5 corners, 19 loops by Tian's method
     - about 450
   * - faults (F2)
     - the stability row again at 5 corners
     - 437 (wall)
   * - start
     - 5 corners, 20 us after EN and a 60 us supply ramp
     - 313
   * - agc, outbuf, tune, quad
     - 5 corners each
     - 57

After that run the coa bench's distortion transient was given a 4 ns step in place of 1 ns. The
whole ``.ci/run`` on a fresh clone of the committed circuit then took 9908 s of user time
(165 CPU-minutes) and 26 minutes 18 s on 8 cores, so the step saved little. Bringing the whole run
under 100 CPU-minutes still needs the mismatch runs, the band-end runs and the restart runs
shortened or merged.
