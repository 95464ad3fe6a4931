Bench CPU time
==============

The whole ``.ci/run`` on a fresh clone of commit 74d9259 (the core drawn and extracted, the other
blocks as schematics, eight cores, nothing else running) took 3538 s of user time, that is 59
CPU-minutes, and 10 minutes 18 s of wall time. That is within the 100 CPU-minute budget. It runs
``signoff run`` on ``signoff/core.toml`` (DRC, LVS, extraction, the core bench and the fault F3,
about 1.5 CPU-minutes, KLayout's DRC on one thread) and on ``signoff/roscoa.toml``. The table
gives, for each bench of the second, the wall time from each run's first file to its last, added
up over the runs of that bench. With one ngspice thread a run this is close to its CPU time. The
faults check runs the stab bench again at five corners with F2 applied.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in a whole run
     - seconds, summed
   * - mc
     - 30 samples at tt, 80 us each
     - 945
   * - bands
     - 5 corners, two 40 us searches and two 120 us settled runs each
     - 699
   * - osc
     - 5 corners, 120 + 100 + 70 us
     - 498
   * - restart
     - 5 corners, two 90 us runs
     - 340
   * - stab
     - 5 corners, one operating point and 38 ac runs each
     - 259
   * - coa
     - 5 corners, AC, two DC points and a distortion transient
     - 226
   * - start
     - 5 corners, 20 us after EN and a 60 us supply ramp
     - 150
   * - agc, outbuf, tune, quad
     - 5 corners each
     - 47
   * - faults (F2)
     - the stab bench again at 5 corners
     - 56 (wall, in parallel)

The extracted core costs no more than the schematic did, because the benches simulate the
project's merged extraction (``layout/extract.tcl``): signoff's own, one line a finger with 1548
devices and 3782 capacitors, took the osc bench at tt from about 117 s to 410 s, and the merged
one (515 devices, about 1570 capacitors) takes about 120 s.

The runs of commit 41e68b4, which the README's results come from, and of 761c8be (its
documentation) took 85 and 89 CPU-minutes of user time and about 14 minutes of wall time; the
first had one more osc simulation (``make sim``) beside it, the second nothing else of ours. The
same benches took up to 75% more time than in the run of 74d9259 (osc 928 s against 534 s, mc
1663 s against 1066 s), while the osc bench at tt, run alone, took 141 s against about 120 s
for an earlier cut of the drawn core. The circuit's changes therefore account for about a quarter
of it; the rest was not explained, and the host's load from outside these runs was
not measured. The margin to the 100 CPU-minute budget is small.

The whole run on the schematic (commit 8b09e08) took 61.7 CPU-minutes, and the earlier whole run
on the schematic took 165 CPU-minutes. Three changes brought it down, each checked against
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
