CPU times
=========

Every testbench prints its own CPU seconds (`cpu_s`): the command testbenches
count their Python driver and every process it starts (ngspice, Icarus,
OpenROAD), and the decks report what ngspice's `rusage totalcputime` gives. A
command testbench that fails prints its CPU as well. The table gives the sums
of those lines over every run, planted-fault reruns included, of five
`.ci/run` on clean clones on the same 8-core machine, with the runs of each
configuration in parallel: 05b2544, whose model_check ran its converter ramps
one after the other; 4e624bd, which ran them side by side and measured the
kickback memory along a sine's path; 756d7c8, which measures the memory
after a step again; 44f8e98, whose model testbenches share their set-up code
and give the same figures; and 8cf7329, the last commit and the one that the
README's results come from, which adds the stack testbench and measures the
memory of comparators 13 and 14 in model_sndr (runs of fa36a10, 9b519f4 and
1813ea2, with the same testbenches, are in the second table; the last two
change documents, open-item text and a comment only). The last two runs took about half
the CPU of the earlier ones for the same circuits (linearity 1131 s against
2106 to 2714 s), so the machine ran faster that day; the earlier columns stay
as they were measured.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU in all, 05b2544 (s)
     - CPU in all, 4e624bd (s)
     - CPU in all, 756d7c8 (s)
     - CPU in all, 44f8e98 (s)
     - CPU in all, 8cf7329 (s)
   * - linearity (nine samples)
     - 9
     - 2232
     - 2714
     - 2106
     - 2440
     - 1131
   * - model_check
     - 2
     - 1106
     - 1112
     - 1142
     - 1201
     - 627
   * - model_sndr
     - 3
     - 1278
     - 1086
     - 1192
     - 1130
     - 662
   * - conversion
     - 3
     - 974
     - 996
     - 1461
     - 1012
     - 526
   * - offset (thresholds 0 to 7, 30 samples each)
     - 240
     - 627
     - 630
     - 598
     - 575
     - 387
   * - trim
     - 6
     - 314
     - 278
     - 242
     - 249
     - 178
   * - kickback
     - 3
     - 289
     - 239
     - 201
     - 218
     - 111
   * - decision
     - 1
     - 156
     - 139
     - 97
     - 144
     - 75
   * - encoder_flow
     - 1
     - 151
     - 134
     - 189
     - 134
     - 88
   * - power
     - 1
     - 124
     - 142
     - 160
     - 156
     - 86
   * - encoder_bench, encoder_reset, startup, bias_loop, noise
     - 11
     - 10
     - 12
     - 19
     - 12
     - 9
   * - planted faults: model_check (trim bits crossed), encoder_bench, startup
     - 6
     - 436
     - 461
     - 507
     - 434
     - 177
   * - stack
     - 108
     -
     -
     -
     -
     - 136
   * - all
     - 289 (8cf7329)
     - 7704 (128.4 CPU-minutes)
     - 7948 (132.5 CPU-minutes)
     - 7915 (131.9 CPU-minutes)
     - 7706 (128.4 CPU-minutes)
     - 4165 (69.4 CPU-minutes)

The budget is 200 CPU-minutes, so that a 2-core machine finishes inside CI's
120 minutes, and 30 minutes for the whole `.ci/run` on 8 cores. The runs
took:

.. list-table::
   :header-rows: 1

   * - Commit
     - Machine
     - .ci/run
     - sign-off of kumlet (spec, faults)
     - CPU in all
   * - 05b2544
     - this one
     - 1390 s (23.2 minutes)
     - 1116 s, 231 s
     - 128.4 CPU-minutes
   * - 4e624bd
     - this one
     - 1132 s (18.9 minutes)
     - 952 s, 148 s
     - 132.5 CPU-minutes
   * - 756d7c8
     - this one, shared
     - 1376 s (22.9 minutes)
     - 1178 s, 165 s
     - 131.9 CPU-minutes
   * - 5821087
     - this one
     - 1116 s (18.6 minutes)
     - 951 s, 128 s
     - 129.9 CPU-minutes
   * - 44f8e98
     - this one
     - 1093 s (18.2 minutes)
     - 931 s, 128 s
     - 128.4 CPU-minutes
   * - fa36a10
     - this one
     - 626 s (10.4 minutes)
     - 521 s, 80 s
     - 72.3 CPU-minutes
   * - 8cf7329
     - this one
     - 586 s (9.8 minutes)
     - 509 s, 56 s
     - 69.4 CPU-minutes
   * - 9b519f4
     - this one
     - 544 s (9.1 minutes)
     - 457 s, 68 s
     - 61.3 CPU-minutes
   * - 1813ea2
     - this one
     - 484 s (8.1 minutes)
     - 412 s, 53 s
     - 55.4 CPU-minutes

The 05b2544 run shared the machine with two to four single-thread ngspice
runs of this work for about ten of its minutes, and the 756d7c8 run with the
three of `make sine` for the whole of it; the 4e624bd, 5821087 and 44f8e98
runs had it to themselves. 5821087 has the testbenches of 756d7c8 and
changes only documents, a docstring and the time allowed to a bench that no
row uses.
The same testbenches vary by 10 to 20% in CPU from run to run
(linearity above: 2106 to 2714 s for the same code). The CI that landed
c2555f6, whose testbenches are those of 05b2544, took 2186 s on its own
machine, 1.57 times this one's time, and the CI runs of this work on that
kind of machine summed about 1.45 times the CPU (186.5 CPU-minutes for
6faa08b, whose testbenches differ from 05b2544's only in a still input to
the power testbench and the flow on one thread). Scaled so, 44f8e98
would take about 29 minutes and 186 CPU-minutes there, at the
wall-time budget and just under the CPU budget; that is an estimate, not a
run.

How the time is held:

- Each search session warms up until the bias lines have settled (8 to 16
  cycles where the first cut always ran 100), and the searches run with KLU,
  a 200 ps step limit, reltol 2e-3 and trtol 14, at about 2.1 s of CPU an
  array cycle.
- The trim search at 27 C is not followed by a second search at 27 C. At
  ss_cold and ff_hot only the first mismatch sample also bisects its trimmed
  thresholds at 27 C for the drift record; the other two bisect at the corner
  alone.
- The whole converter with the encoder in d_cosim costs about 3.3 s of CPU a
  cycle, a third of it in the co-simulated encoder and its bridges.
  model_check runs its three ramp windows side by side, as three ngspice
  processes, which cut its time from start to end from 562 s to 238 s at tt
  (signoff sim, machine to itself) for 30 s more CPU. Each window's run
  first converts the window's two ends and ends there when the transition
  lies outside them; the other two runs are then stopped. The planted
  trim-bit fault ends so, in 12 converter cycles.
- The encoder's flow routes on four threads, which halved its routing time.
- The planted faults rerun their rows at every corner where the rows apply,
  and their CPU is in the table.
- `make sine` is outside CI: the whole converter on 298 cycles of a sine
  after model_sndr's block runs takes 1313 to 1510 s of CPU a corner (at
  d6e448a), and no row uses it.
