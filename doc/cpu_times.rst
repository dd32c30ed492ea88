CPU times
=========

Every testbench prints its own CPU seconds (`cpu_s`): the command testbenches
count their Python driver and its ngspice process, and the decks report what
ngspice's `rusage totalcputime` gives. The figures below are from the run
named in the README, on 8 cores with every testbench of the run in parallel,
so a run alone is somewhat faster.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU a run (s)
     - CPU in all (s)
   * - linearity (tt, three samples)
     - 3
     - 698 to 714
     - 2113
   * - linearity (ss_cold and ff_hot, three samples each)
     - 6
     - 1201 to 1325
     - 7594
   * - offset (thresholds 0 to 7, 30 samples each)
     - 240
     - 10.2 to 19.1
     - 3071
   * - kickback
     - 3
     - 429 to 438
     - 1304
   * - conversion
     - 3
     - 372 to 396
     - 1141
   * - trim
     - 6
     - 62 to 67
     - 382
   * - decision
     - 1
     - 377
     - 377
   * - power
     - 1
     - 110
     - 110
   * - startup, noise
     - 6
     - under 2
     - 6

The search testbenches simulate one array cycle (4 ns, fifteen comparators,
bias, clock_gen and the encoder's input cells) in 2.3 to 2.4 s of CPU, against
8 s planned. The linearity testbench spends 100 of its cycles on the warm-up
of each session, which holds the bias line within about 1 mV of its clocked
value for the whole search.

The whole `.ci/run` took 2127 s (35 minutes) on 8 cores, of which `signoff run` took
2106 s for the specification rows. An earlier run of the same testbenches
took 2395 s. The longest single run is a linearity
sample at ss_cold or ff_hot, because it has two sessions (the trim search at
27 C, 1.8 V and the bisection at the corner).
