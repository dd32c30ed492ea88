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
     - 762 to 782
     - 2317
   * - linearity (ss_cold and ff_hot, three samples each)
     - 6
     - 1414 to 1487
     - 8619
   * - offset (thresholds 0 to 7, 30 samples each)
     - 240
     - 10.9 to 25.0
     - 3735
   * - kickback
     - 3
     - 435 to 460
     - 1347
   * - conversion
     - 3
     - 368 to 385
     - 1123
   * - trim
     - 6
     - 79 to 84
     - 489
   * - decision
     - 1
     - 394
     - 394
   * - power
     - 1
     - 123
     - 123
   * - startup, noise
     - 6
     - under 1
     - 6

The search testbenches simulate one array cycle (4 ns, fifteen comparators,
bias, clock_gen and the encoder's input cells) in 2.6 to 2.8 s of CPU, against
8 s planned. The linearity testbench spends 100 of its cycles on the warm-up
of each session, which holds the bias line within about 1 mV of its clocked
value for the whole search.

The whole `.ci/run` took 2395 s (40 minutes) on 8 cores, of which `signoff run` took
2371 s for the specification rows. The longest single run is a linearity
sample at ss_cold or ff_hot, because it has two sessions (the trim search at
27 C, 1.8 V and the bisection at the corner).
