CPU times
=========

Every testbench prints its own CPU seconds (`cpu_s`): the command testbenches
count their Python driver and every process it starts (ngspice, Icarus,
OpenROAD), and the decks report what ngspice's `rusage totalcputime` gives. A
command testbench that fails prints its CPU as well. The table gives the sums
of those lines over every run, planted-fault reruns included, of two CI runs on
8 cores with the runs of each configuration in parallel: 2b68255, whose
model_check ran its converter ramps one after the other as the last commit
does, and ef3d4b7, which ran them side by side.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU in all, 2b68255 (s)
     - CPU in all, ef3d4b7 (s)
   * - linearity (nine samples)
     - 9
     - 3208
     - 3746
   * - model_sndr
     - 3
     - 1563
     - 2090
   * - model_check
     - 2
     - 1336
     - 1810
   * - conversion
     - 3
     - 1103
     - 1694
   * - offset (thresholds 0 to 7, 30 samples each)
     - 240
     - 870
     - 1103
   * - trim
     - 6
     - 492
     - 509
   * - kickback
     - 3
     - 369
     - 365
   * - decision
     - 1
     - 216
     - 222
   * - encoder_flow
     - 1
     - 212
     - 273
   * - power
     - 1
     - 132
     - 236
   * - edge_threshold, encoder_bench, encoder_reset, startup, bias_loop, noise
     - 14
     - 43
     - 51
   * - planted faults: model_check (trim bits crossed), encoder_bench, startup
     - 6
     - 565
     - 1375
   * - all
     - 289
     - 10109 (168.5 CPU-minutes)
     - 13473 (224.5 CPU-minutes)

The budget is 200 CPU-minutes, so that a 2-core machine finishes inside CI's
120 minutes, and 30 minutes for the whole `.ci/run` on 8 cores. The CI runs
of this work took:

.. list-table::
   :header-rows: 1

   * - Commit
     - model_check's ramps
     - .ci/run
     - CPU in all
   * - 2b68255
     - one after the other
     - 1733 s (28.9 minutes)
     - 168.5 CPU-minutes
   * - 6faa08b
     - one after the other
     - 1892 s (31.5 minutes)
     - 186.5 CPU-minutes
   * - ef3d4b7
     - side by side, the second stopped when the first fails
     - 2124 s (35.4 minutes)
     - 224.5 CPU-minutes

The same testbenches vary by 10 to 20% from run to run, and the slower runs
miss the 30 minutes. Running the ramps side by side cut model_check's wall
time but burned the stopped ramp's CPU in the two fault reruns (1361 s against
553 s), and ef3d4b7 also measured power on a moving sine (236 s against 132 s
on a still input), so the last commit runs the ramps one after the other
again. It was not run in CI as a whole. Its testbenches are those of 6faa08b
with the power testbench of ef3d4b7 and the flow on four threads, so we expect
it near 186 CPU-minutes and 31 minutes, over the 30-minute budget.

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
  model_check runs its middle window first on a ramp of its own and stops
  there when the transition leaves its window, which is what the planted
  trim-bit fault does (250 to 300 s against 640 to 700 s).
- The encoder's flow routes on four threads, which halved its routing time.
- The planted faults rerun their rows at every corner where the rows apply,
  and their CPU is in the table.
