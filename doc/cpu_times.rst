CPU times
=========

Every testbench prints its own CPU seconds (`cpu_s`): the command testbenches
count their Python driver and every process it starts (ngspice, Icarus,
OpenROAD), and the decks report what ngspice's `rusage totalcputime` gives. A
command testbench that fails prints its CPU as well. The figures below are the
sums of those lines over every run of the CI run of 2b68255, planted-fault
reruns included, on 8 cores with the runs of each configuration in parallel.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU a run (s)
     - CPU in all (s)
   * - linearity (tt, three samples)
     - 3
     - 292 to 302
     - 888
   * - linearity (ss_cold and ff_hot, three samples each)
     - 6
     - 331 to 478
     - 2320
   * - model_sndr
     - 3
     - 503 to 537
     - 1563
   * - model_check
     - 2
     - 639 to 697
     - 1336
   * - conversion
     - 3
     - 357 to 387
     - 1103
   * - offset (thresholds 0 to 7, 30 samples each)
     - 240
     - 2.1 to 7.3
     - 870
   * - trim
     - 6
     - 45 to 118
     - 492
   * - kickback
     - 3
     - 112 to 137
     - 369
   * - decision
     - 1
     - 216
     - 216
   * - encoder_flow
     - 1
     - 212
     - 212
   * - power
     - 1
     - 132
     - 132
   * - edge_threshold (comparator_edge alone)
     - 3
     - 7 to 8
     - 23
   * - encoder_bench, encoder_reset
     - 2
     - 0.3 to 10
     - 10
   * - startup, bias_loop, noise
     - 9
     - under 2
     - 10
   * - planted faults: model_check (trim bits crossed), encoder_bench, startup
     - 6
     - 0.8 to 301
     - 565
   * - all
     - 289
     -
     - 10109 (168.5 CPU-minutes)

The budget is 200 CPU-minutes, so that a 2-core machine finishes inside CI's
120 minutes. The whole `.ci/run` took 1733 s (28.9 minutes) on 8 cores,
against 30 minutes. In an earlier CI run of nearly the same testbenches
(f673bd2) other simulations shared the machine, and there the same sums came
to about 178 CPU-minutes before the fault reruns and the run took
41.6 minutes, so both margins depend on the load.

How the time is held:

- Each search session warms up until the bias lines have settled (8 to 16
  cycles where the first cut always ran 100), and the searches run with KLU,
  a 200 ps step limit, reltol 2e-3 and trtol 14, at about 2.1 s of CPU an
  array cycle.
- The trim search at 27 C is not followed by a second search at 27 C. At
  ss_cold and ff_hot only the first mismatch sample also bisects its trimmed
  thresholds at 27 C for the drift record; the other two bisect at the corner
  alone.
- The whole converter with the encoder in d_cosim costs about twice an array
  cycle (4.5 s), a third of it in the co-simulated encoder and its bridges.
  model_check therefore runs its middle window on its own first and stops
  there when a transition leaves its window, which is what the planted
  trim-bit fault does (250 to 300 s against 640 to 700 s).
- The planted faults rerun their rows at every corner where the rows apply,
  and their CPU is in the table.
