Bench CPU time
==============

The whole ``.ci/run`` on a fresh clone of commit 96826b9 (the core drawn and extracted, the other
blocks as schematics with their estimated wire loads, eight cores, no other simulation of ours
beside it) took 12716 s of user time and 95 s of system time, that is 213.5 CPU-minutes, and 35
minutes 10 s of wall time. That is over the 120 CPU-minute budget. It builds the netlists, the
model and the layout, checks the wire loads against the layout, and runs ``signoff run`` on
``signoff/core.toml`` (DRC, LVS, extraction, the core bench and the fault F3, about 3
CPU-minutes, KLayout's DRC on one thread), on ``signoff/crossings.toml`` (the ends bench at four
crossings, 591 s), on ``signoff/roscoa.toml`` and on ``signoff/roscoa_schematic.toml`` (the mc
bench on the schematic IP, 30 samples of 80 us, 2527 s). The table gives, for each bench of
``signoff/roscoa.toml``, the wall time from each run's first file to its last, added up over the
runs of that bench. With one ngspice thread a run this is close to its CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in a whole run
     - seconds, summed
   * - mc
     - 30 samples at tt, 80 us each
     - 2595
   * - bands
     - 5 corners, two 40 us searches and two 120 us settled runs each
     - 1749
   * - osc
     - 5 corners, 120 + 100 + 70 us
     - 1254
   * - model
     - 5 corners: the quad, tune, agc, outbuf and coa block runs, the whole IP's operating
       point, 80 + 55 + 60 us of the whole IP and the same on the model
     - 1030
   * - restart
     - 5 corners, two 90 us runs
     - 824
   * - start
     - 5 corners, 20 us after EN and a 60 us supply ramp
     - 413
   * - coa
     - 5 corners, AC, two DC points and a distortion transient
     - 397
   * - stab
     - 5 corners, one operating point and 38 ac runs each
     - 288
   * - agc, outbuf, tune, quad
     - 5 corners each
     - 63
   * - faults (F1, F2)
     - the netlists and layout rebuilt and the coa bench at 5 corners with F1; the stab bench
       at 5 corners with F2
     - 168 (wall, in parallel)

The mc bench on the schematic IP costs as much as on the extracted core, about 84 s a sample, and
it added about 42 CPU-minutes to the whole run. The COA's wire loads took the coa bench from 335
to 397 s and the stab bench from 254 to 288 s. The run of commit e2643f0 before the tuning law's
change took 199.5 CPU-minutes with other simulations of ours beside it for part of the time.

The whole ``.ci/run`` on a fresh clone of commit 03b9896 took 10635 s of user time and 85 s of
system time, that is 178.7 CPU-minutes, and 30 minutes 37 s of wall time, with mc at 2653 s,
bands 2259, model 1161, restart 1066, osc 1034, start 351, coa 335, stab 254 and the small
block benches 66, and the crossings configuration 584 s.

In the run of 03b9896 every bench of the whole IP took 1.3 to 1.8 times as long as in the run
of f1001a8 below, which met 120 minutes with 105.6. The clamp change of 42de67d does not explain it: the osc bench
at tt, run side by side on the circuits of 03b9896 and of 0aad65d (before the change, the
circuit of f1001a8), took 297 and 304 s, where the same bench had taken 120 to 141 s in earlier
runs. The host ran the same circuit about twice as slowly on this day; its load from outside
these runs was not measured. The run of 96826b9 took about as long bench by bench (osc 1254 s,
bands 1749 s).

The whole ``.ci/run`` on a fresh clone of commit f1001a8 took 6295 s of user time and 40 s of
system time, that is 105.6 CPU-minutes, and 16 minutes 51 s of wall time, with mc at 1528 s,
bands 1230, osc 804, model 767, restart 613, coa 283, start 246, stab 204 and the small block
benches 57.

A second whole ``.ci/run`` on a fresh clone, of commit 55155a2 (the model bench's code reshaped,
its fits unchanged), took 5988 s of user time and 38 s of system time, 100.4 CPU-minutes, and
16 minutes of wall time. Its verdicts and figures were those of f1001a8 but for the last digits of
``model_agreement`` at ff_hot (3.189 against 3.190%).

In the model bench at one corner (ss_cold) the block runs and the operating points take about
50 s, the three runs of the whole IP about 105 s and the model's own runs about 1 s. The runs of
the whole IP are as long as they are because at ss_hot the frequency at VTUNE = 0.4 V still moves
by 0.14% between 75 and 80 us, and the model's error lies within 0.2 points of the limit at ff_hot.

The runs of commit 41e68b4 and 761c8be, before the model bench and F1, took 85 and 89
CPU-minutes; the run of 74d9259 took 59. The same benches took up to 75% more time from one run
to the next (osc 928 s against 534 s, mc 1663 s against 1066 s) without a change that explains
it, and the host's load from outside these runs was not measured.

The extracted core costs no more than the schematic did, because the benches simulate the
project's merged extraction (``layout/extract.tcl``): signoff's own, one line a finger with 1548
devices and 3782 capacitors, took the osc bench at tt from about 117 s to 410 s, and the merged
one (515 devices, about 1570 capacitors) takes about 120 s.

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
