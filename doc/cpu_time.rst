Bench CPU time
==============

The whole ``.ci/run`` on a fresh clone of commit 8b09e08 (schematic netlists, eight cores, nothing
else running) took 3702 s of user time, that is 61.7 CPU-minutes, and 8 minutes 34 s of wall time.
That is within the 100 CPU-minute budget. The table gives, for each bench, the wall time from each
run's first file to its last, added up over the runs of that bench. With one ngspice thread a run
this is close to its CPU time. The faults check runs the stab bench again at five corners with F2
applied.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in a whole run
     - seconds, summed
   * - mc
     - 30 samples at tt, 80 us each
     - 1155
   * - bands
     - 5 corners, two 40 us searches and two 120 us settled runs each
     - 601
   * - osc
     - 5 corners, 120 + 100 + 70 us
     - 585
   * - restart
     - 5 corners, two 90 us runs
     - 368
   * - stab
     - 5 corners, one operating point and 38 ac runs each
     - 266
   * - coa
     - 5 corners, AC, two DC points and a distortion transient
     - 239
   * - start
     - 5 corners, 20 us after EN and a 60 us supply ramp
     - 170
   * - agc, outbuf, tune, quad
     - 5 corners each
     - 48
   * - faults (F2)
     - the stab bench again at 5 corners
     - 64 (wall, in parallel)

The earlier whole run took 165 CPU-minutes. Three changes brought it down, each checked against
the figures it could move:

- The whole-IP transients take steps of at most 20 ns in place of 10 ns, 50 a cycle at 1 MHz. At
  tt a 60 us run moved 0.12% in frequency and 0.003% in THD, and took half the time.
- The stab bench solves the operating point once and starts each of its 38 ac runs from it
  through ``.nodeset`` lines. Each ac run had needed gmin stepping, about 7 s at tt; the margins
  came out the same to 0.01 deg, and the bench at tt alone went from 266 s to 36 s.
- The coa bench checks the output current at -4 and +4 uA of input, where the sweep in 0.4 uA
  steps had been flat beyond 0.4 uA, instead of 21 points that each needed gmin stepping.

KLU was tried as the solver for every run and took 21% off a whole-IP transient with the same
figures, but it found no operating point for the coa bench, so every run stays with Sparse.
The coa bench's distortion transient went back from 4 ns to 2 ns steps, where its HD2 has
converged (``doc/failures.rst``).
