Bench CPU time
==============

Each bench was run once at tt with ``/usr/bin/time signoff sim signoff/roscoa.toml BENCH
--corner tt`` on the committed circuit (schematic netlists). The figures are user plus system
CPU seconds of the whole command, model loading and the post script included. Other simulations
ran on the machine at the same time, so they are somewhat higher than on an idle machine (the osc
bench took 57 s alone earlier the same day).

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU s at tt
     - per whole ``signoff run``
   * - osc
     - three transients: 120 us settled, 60 us and 40 us band ends
     - 97
     - five corners
   * - mc
     - one 120 us transient a sample
     - about 30 (one osc settled run)
     - 30 samples at tt
   * - start
     - 20 us after EN, 60 us supply ramp from zero
     - 48
     - five corners
   * - stab
     - AC loop gain of 14 loops by Tian's method
     - 40
     - five corners
   * - coa
     - AC and DC sweeps of one COA
     - 23
     - five corners
   * - agc
     - 80 us transient with a behavioural core, one AC run
     - 4.4
     - five corners
   * - outbuf
     - 20 us transient, AC runs
     - 2.5
     - five corners
   * - tune
     - DC at three VTUNE, one AC run
     - 1.5
     - five corners
   * - quad
     - four DC points, 4 us transient
     - 1.5
     - five corners

The whole ``.ci/run`` on a fresh clone (netlists, pytest and the whole ``signoff run`` of
``signoff/roscoa.toml``: five corners of every bench, 30 mismatch samples of ``mc``) took
32.5 CPU-minutes of user time and 4 minutes 22 s on 8 cores. Its spec check took 256 s.
