Crossed corners
===============

The three locked corners (tt; ss, 1.62 V, -40 C; ff, 1.98 V, 105 C) leave out
combinations that the specification's ranges allow. `make crossings` runs each
block's shortest testbench once, outside CI, at the further corners that
crossings/kumlet.toml defines. The tables below come from a run over the first
eight; the ninth, ff_cold_1v62, was added later and run alone (below).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_hot_1v62
     - ss
     - 1.62 V
     - 105 C
     - high
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 105 C
     - low
   * - ff_cold_1v98
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_cold_1v62
     - ff
     - 1.62 V
     - -40 C
     - low
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold_passives_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_passives_high
     - ff
     - 1.98 V
     - 105 C
     - high

The testbenches are startup (bias: settling time, tail current and vcas at
the end), clock_phases (clock_gen: pre_n rise from clk, the gaps and the
pre_n slope), decision (the drawn +7 LSB comparator from its extraction in
the array: clk to latched output at 2 mV, the tail's Vds - Vdsat, the
threshold), offset (untrimmed error at mid-code of thresholds 0 and 7, no
mismatch) and trim (span, largest step and step shape of thresholds 0 and 7
at 27 C and 1.8 V on the corner's process). The trim rows of the
specification are stated at 27 C and 1.8 V, so the supply and temperature
crossings repeat the trim figures of their process.

What failed
-----------

- decision: the 2 mV decision takes longer than the 1.6 ns that the
  specification sets at ss_cold at four crossings: 2.385 ns at ss_hot_1v62,
  2.139 ns at ff_hot_passives_high, 1.910 ns at ff_hot_1v62 and 1.702 ns at
  sf. The bias holds the overdrive, so the tail current at 105 C is about half
  of that at -40 C (72.8 uA at ss_hot_1v62 against 186.7 uA at ss_cold_1v98
  in one 112 um tail, in the startup table). The testbench fails a 2 mV
  decision that comes out the wrong way, and none did; at ss_hot_1v62 the
  output crossed 2.39 ns after the clk edge, about when precharge starts
  there (pre_n falls 0.36 ns after clk falls, in the clock_phases table), so
  the SR latch was set at the very end of the window. At ss_hot_1v62 a 2 mV
  decision can come after reg_clk or not at all, and the code then takes the
  comparator's previous decision. The tails and pairs grew by 4/3 for this, which cut
  ff_hot from 2.24 ns to 1.95 ns; a further cut needs current beyond the
  4 mW analog power or a bias whose overdrive rises with temperature, which
  the thresholds would follow. Listed in signoff/pending.
- trim: at sf the span is 2.594 LSB at threshold 0 and 2.698 LSB at
  threshold 7, below 2.8 LSB, and at fs the largest step is 0.213 LSB at
  threshold 0 and 0.209 LSB at threshold 7, above 0.2 LSB. The trim step is a
  ratio of PMOS capacitors to an integrating node whose other capacitance is
  mostly NMOS junction and gate, and it scales with the NMOS pair's I/gm, so
  the skewed processes move it by about 10% each way. Listed in
  signoff/pending with trim_step.
- offset: the untrimmed +7 LSB threshold lies 0.51 LSB above its nominal
  value at ff_hot_1v62 and 0.36 LSB at ss_hot_1v62 and fs, against 0.1 LSB
  built in at mid-code, while threshold 0 stays within 0.11 LSB. The trim is
  found at 27 C and 1.8 V and held, so this is drift that the linearity rows
  would see at those crossings; the linearity testbench was not run there.

- decision at ff_cold_1v62 (`signoff sim` at a9af9f8): the testbench stops
  with "comparator 15 missed a +2 mV overdrive". Its threshold follows the
  input two cycles back, the far-input memory of the present stack, so a
  bisection there does not converge. Listed in signoff/pending with the
  memory.

What held: bias start-up (8.2 to 11.0 us against 20 us), the clock phases
(every gap positive, 71.7 to 173.1 ps on the fall), and the tail of the
+7 LSB comparator stays saturated at its trip point at every crossing
(3.7 mV of headroom at ss_cold_passives_low is the least).

Results
-------

The tables below were made by `make crossings`, whose last step
(`python3 -m kumlet.crossings build/signoff`) writes them: decision, offset
and trim on commit a7c6b1c, startup and clock_phases on commit b31d52b, which
corrected those two testbenches' loads to the present tails, cascodes and
precharge devices. The circuits are the same in both. All are from the
schematic, with the extracted comparator_edge in position 15 of the array.

.. list-table:: startup
   :header-rows: 1

   * - run
     - settle_us
     - tail_final_ua
     - vcas_final_mv
   * - ff_cold_1v98
     - 10.28
     - 203.4
     - 1342
   * - ff_hot_1v62
     - 8.197
     - 84.03
     - 1275
   * - ff_hot_passives_high
     - 10.62
     - 71.71
     - 1263
   * - fs
     - 10.43
     - 130.9
     - 1304
   * - sf
     - 10.97
     - 110.7
     - 1303
   * - ss_cold_1v98
     - 10.28
     - 186.7
     - 1328
   * - ss_cold_passives_low
     - 10.53
     - 201.2
     - 1336
   * - ss_hot_1v62
     - 10.72
     - 72.81
     - 1258

.. list-table:: clock_phases
   :header-rows: 1

   * - run
     - pre_rise_ns
     - gap_fall_ps
     - capture_gap_ps
     - pre_slope_ps
   * - ff_cold_1v98
     - 0.05158
     - 71.74
     - 37.91
     - 77.14
   * - ff_hot_1v62
     - 0.07436
     - 106.1
     - 48.88
     - 132
   * - ff_hot_passives_high
     - 0.05793
     - 76.35
     - 36.59
     - 112.6
   * - fs
     - 0.07037
     - 99.39
     - 48.75
     - 114.1
   * - sf
     - 0.07195
     - 109.3
     - 58.08
     - 106.3
   * - ss_cold_1v98
     - 0.0687
     - 102
     - 55.06
     - 96.13
   * - ss_cold_passives_low
     - 0.09706
     - 173.1
     - 87.37
     - 120.6
   * - ss_hot_1v62
     - 0.08967
     - 141.4
     - 71.59
     - 150.3

.. list-table:: decision
   :header-rows: 1

   * - run
     - time_ns
     - tail_headroom_mv
     - threshold_mv
   * - ff_cold_1v98
     - 0.9418
     - 46.99
     - 349.4
   * - ff_hot_1v62
     - 1.91
     - 131.2
     - 375.9
   * - ff_hot_passives_high
     - 2.139
     - 155.2
     - 347.3
   * - fs
     - 1.574
     - 35.24
     - 370
   * - sf
     - 1.702
     - 114.3
     - 338.3
   * - ss_cold_1v98
     - 1.168
     - 13.49
     - 344
   * - ss_cold_passives_low
     - 1.194
     - 3.72
     - 354.3
   * - ss_hot_1v62
     - 2.385
     - 100.9
     - 366.4

.. list-table:: offset
   :header-rows: 1

   * - run
     - error_lsb
   * - ff_cold_1v98_threshold_0.0
     - 0.0875
   * - ff_cold_1v98_threshold_7.0
     - -0.0625
   * - ff_hot_1v62_threshold_0.0
     - 0.1125
   * - ff_hot_1v62_threshold_7.0
     - 0.5125
   * - ff_hot_passives_high_threshold_0.0
     - 0.0875
   * - ff_hot_passives_high_threshold_7.0
     - -0.0375
   * - fs_threshold_0.0
     - 0.1125
   * - fs_threshold_7.0
     - 0.3625
   * - sf_threshold_0.0
     - 0.0875
   * - sf_threshold_7.0
     - -0.2375
   * - ss_cold_1v98_threshold_0.0
     - 0.0875
   * - ss_cold_1v98_threshold_7.0
     - -0.1625
   * - ss_cold_passives_low_threshold_0.0
     - 0.0625
   * - ss_cold_passives_low_threshold_7.0
     - 0.0125
   * - ss_hot_1v62_threshold_0.0
     - 0.1125
   * - ss_hot_1v62_threshold_7.0
     - 0.3625

.. list-table:: trim
   :header-rows: 1

   * - run
     - span_lsb
     - step_lsb
     - step_shape
   * - ff_cold_1v98_threshold_0.0
     - 2.891
     - 0.1981
     - 1.028
   * - ff_cold_1v98_threshold_7.0
     - 2.973
     - 0.2089
     - 1.054
   * - ff_hot_1v62_threshold_0.0
     - 2.891
     - 0.1981
     - 1.028
   * - ff_hot_1v62_threshold_7.0
     - 2.973
     - 0.2089
     - 1.054
   * - ff_hot_passives_high_threshold_0.0
     - 2.821
     - 0.1928
     - 1.025
   * - ff_hot_passives_high_threshold_7.0
     - 2.881
     - 0.2024
     - 1.054
   * - fs_threshold_0.0
     - 3.149
     - 0.213
     - 1.015
   * - fs_threshold_7.0
     - 2.993
     - 0.2085
     - 1.045
   * - sf_threshold_0.0
     - 2.594
     - 0.1767
     - 1.022
   * - sf_threshold_7.0
     - 2.698
     - 0.1876
     - 1.043
   * - ss_cold_1v98_threshold_0.0
     - 2.868
     - 0.1945
     - 1.017
   * - ss_cold_1v98_threshold_7.0
     - 2.813
     - 0.1909
     - 1.018
   * - ss_cold_passives_low_threshold_0.0
     - 2.895
     - 0.1968
     - 1.02
   * - ss_cold_passives_low_threshold_7.0
     - 2.85
     - 0.1956
     - 1.03
   * - ss_hot_1v62_threshold_0.0
     - 2.868
     - 0.1945
     - 1.017
   * - ss_hot_1v62_threshold_7.0
     - 2.813
     - 0.1909
     - 1.018
