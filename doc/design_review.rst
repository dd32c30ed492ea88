Design review
=============

Four sets of findings are kept here: the first review, held before any
circuit was designed, a second set of cases worked later from the plan and the
specification, the review of the first cut, which reran its testbenches, and
the review of the corners and model landings.
The first two sets were not simulated when they were written. Each
entry has its failing case, its severity, the fix and the test or run that
covers it, with the figure that run gave. In the first two tables the figures
are those of the first cut, from the schematic in the CI run on which it
landed; many have changed since, and the third table, the review of the
first cut, gives the present ones.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
   * - DR1
     - Thresholds and trim steps scale with the input pair's overdrive. A bias
       whose overdrive follows vdda - Vt gives a threshold scale of 0.82 at
       ss_cold and an ideal quantizer then gives 19 dB.
     - fatal (sndr at ss_cold)
     - Constant-gm bias with a metal resistor in series with a triode lvt
       device gated from vbias; nothing follows vdda. A replica lvt device
       holds its overdrive within 0.980 to 1.038 over supply and temperature
       at tt, ss and ff.
     - `linearity` prints threshold_scale: 0.884 to 0.901 at ss_cold and 1.062 at ff_hot for comparator 15 (0.870 to 0.927 and 1.063 to 1.066 for comparator 1), three samples each. The replica overdrive
       is held, but the comparator thresholds are not: the outer sizings run
       their wide device near weak inversion, where the threshold follows
       kT/q. Open, in signoff/pending under dnl and inl.
   * - DR2
     - A scale above 1.143 leaves codes 0 and 15 unreached on a full-scale
       ramp.
     - fatal (function_corners)
     - The conversion ramp runs from -0.45 V to +0.45 V at 0.25 LSB a sample.
     - `conversion` prints the first and last ramp input of every code at
       each corner: code 0 ends and code 15 starts at -350.0 mV and +362.5 mV at tt, -312.5 mV and +312.5 mV at ss_cold, -375.0 mV and +400.0 mV at ff_hot, so every code is reached with 0.25 LSB samples.
   * - DR3
     - At ss_cold the tail falls into triode at the outermost trip point.
     - fatal (decision_time, sndr)
     - One tail device, gate switched between vssa and vbias by a
       transmission gate, no series switch; 12 um tail in the +7 LSB
       comparator.
     - `decision` at ss_cold prints the tail's Vds - Vdsat during the
       integration at the trip point: -57 mV, so the tail is in triode at that trip point and the plan's 50 mV is missed. Decision time
       1.466 ns against 1.6 ns.
   * - DR4
     - The outer comparator's trim steps bow out of the 1.071 window.
     - fatal (trim_step, trim_span)
     - The PMOS unit length is a parameter of every sizing (0.232 um to
       0.43 um). Codes are bisected to 0.002 LSB.
     - `trim` at thresholds 0 and 7 prints all fifteen steps at each process:
       0.174 to 0.211 LSB at tt, 0.155 to 0.176 LSB at ss and 0.199 to 0.231 LSB at ff, with step shapes of 1.04 to 1.10. Open, in signoff/pending.
   * - DR5
     - Trim residual counted once in the DNL and INL budgets.
     - serious (dnl, inl)
     - The trim search rounds to the nearest code with one extra run half a
       step above the target.
     - `tests/test_search.py` checks the nearest code for twelve synthetic
       cases and the half-step bound. `linearity` prints each comparator's
       residual at 27 C and its drift at the corner: within -0.13 to +0.11 LSB for 134 of the 135 comparators of the nine samples. Comparator 2 of the first ss sample ended at -0.74 LSB, which the search must not allow; that case is open under dnl.
   * - DR6
     - The CPU estimate was four times low.
     - fatal (CI completion)
     - Every search is one continuous clocked transient that a Python driver
       pauses and resumes in one ngspice process; a window is one clock
       cycle of the array. Searches bisect 6 steps within 0.75 LSB.
     - Every testbench prints cpu_s. One array cycle takes 2.3 to 2.8 s of CPU, the slowest linearity sample 1325 to 1487 s, and the whole `.ci/run` 35 to 40 minutes on 8 cores.
   * - DR7
     - Swapped comparators trim the other way.
     - minor
     - The trim search takes its sign from the comparator's position.
     - `tests/test_search.py::test_swapped_comparator_trims_the_other_way`;
       trim codes of comparators 1 to 7 in `linearity`.
   * - DR8
     - Trim capacitors weaken at ss_cold.
     - minor
     - Drift budget of DR5.
     - `linearity` at ss_cold prints the drift of every comparator:
       -0.91 to +1.10 LSB over the three samples, largest at comparators 2, 14 and 15, against -0.46 to +0.43 LSB at ff_hot.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
   * - 1
     - The tail gates draw charge from the bias line every cycle, so the line
       in a running converter is not the line at a DC operating point, and a
       search that starts from one measures other thresholds.
     - serious (dnl, inl, sndr)
     - The bias budgets the gate charge in a native follower. The effect held
       with the other sign: vbias rises from 822 mV idle to 833 mV clocked at
       tt, with a time constant near 130 ns. Every search is now one
       continuous clocked transient that starts after 100 cycles (400 ns).
     - Own row `search_settled` in signoff/kumlet.toml: the bias line moves
       by at most 2 mV during a search (0.86 to 1.35 mV over the nine linearity samples).
   * - 2
     - A bias allowed 8% of process spread makes the trim span and step rows
       incompatible.
     - fatal (trim_span or trim_step)
     - None yet. The bias holds the replica overdrive within 3.5% over
       process, but the trim step moves further because the PMOS unit's
       capacitance change follows process too.
     - `trim` at each process: span 2.88 LSB at tt, 2.46 LSB at ss and 3.25 LSB at ff for threshold 0, and 2.89, 2.50 and 3.25 LSB for threshold 7. Open, in signoff/pending.
   * - 3
     - A bisection that is not bracketed returns the end of its window and
       hides a DNL failure.
     - serious (dnl)
     - Both ends of every window are simulated first; a window that misses is
       widened twice and the search then fails.
     - `tests/test_search.py::test_bisection_widens_a_window_that_misses` and
       `test_bisection_fails_without_a_bracket`.

Review of the first cut
-----------------------

The first cut converted at typical. Its review (K1 to K5) reran its
testbenches and probed the array, and the plan was then revised and reviewed
again (RP1 to RP5). Figures in the last column are from the schematic with
the extracted comparator_edge in position 15, in the run named in the table
of results of the README, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
   * - K1
     - The switched tail moved the pair's common source by about 0.6 V and
       its drains from 1.1 V to 0 V every cycle; with 1 kohm per side the
       input common mode swung from 650 mV to 1300 mV at tt, and even at
       100 ohm the gates sat 30 mV off the source at the start of
       integration.
     - fatal (kickback_shift)
     - The tail is never switched and conducts in both phases; the cascode
       gates sit on a static line, vcas, from the bias, so the integrating
       nodes' swing falls across the cascodes.
     - `kickback` prints, for comparator 15, the swings from the start of
       evaluation to the decision: source -14.8 mV at tt, -14.5 mV at ss_cold and -10.1 mV at ff_hot, drains
       -20.9 mV and -26.9 mV at tt, at most -58.9 mV at ss_cold, and -13.5 to -17.6 mV of differential input kick at 1 kohm.
       kickback_shift 0.0625, 0.0625 and 0.0125 LSB (tt, ss_cold, ff_hot).
   * - K2
     - At ss_cold the tail sat 57 mV inside triode at the outermost trip
       point, so the outer thresholds followed the input common mode and the
       temperature.
     - fatal (decision_time, outer thresholds)
     - The +7 LSB pair is 2 fingers against 40 of 1.65 um at L = 1 um, on a
       96 um tail, chosen with the tail's Vds - Vdsat printed at ss_cold.
     - `decision` at ss_cold: tail Vds - Vdsat +11.4 mV through the
       integration, decision 1.243 ns. At the crossed corners the least is
       3.7 mV (ss_cold_passives_low).
   * - K3
     - Trimmed thresholds moved by -0.91 to +1.10 LSB from 27 C to ss_cold;
       the trim span was 2.46 LSB at ss and 3.25 LSB at ff; comparator 2 of
       one ss sample was left 0.74 LSB from its target.
     - fatal (dnl, inl, trim rows)
     - Every threshold from the width ratio alone; a bias that holds the
       overdrive, with its temperature behaviour set against the comparator
       thresholds; fixed capacitance of the trim units' own kind; a search
       that reports untrimmable comparators.
     - `linearity`: threshold_scale 0.980 to 0.988 at ss_cold and 1.030 to 1.038 at ff_hot, largest step between
       neighbours' drifts from the terminal line at most 0.138 LSB at ss_cold and 0.084 LSB at ff_hot, untrimmable 0 in
       all nine samples, dnl at most 0.175 LSB, inl at most 0.166 LSB. `trim`: span 2.81 to
       2.97 LSB, mean step spread over tt, ss and ff 5.7% at threshold 7;
       trim_step open at 0.209 LSB.
   * - K4
     - About 268 CPU-minutes in all, 35 minutes on 8 cores: a 2-core machine
       would pass CI's 120-minute limit.
     - fatal (CI completion)
     - Adaptive warm-up from 8 cycles, no repeated 27 C bisection, and KLU
       with looser tolerances in the search decks, which moved the bisected
       thresholds of comparators 8, 12 and 15 by at most 0.16 mV
       (0.003 LSB) at tt and ss_cold when they were set, on an earlier
       sizing; not repeated on the present one.
     - doc/cpu_times.rst: 138.2 CPU-minutes in all (137.4 and 149.4 in two
       earlier CI runs of the same circuits), `.ci/run` 23.9 minutes on 8
       cores.
   * - K5
     - The bias's feedback loops were shown stable by transients only.
     - serious (bias_loop)
     - A loop-gain testbench breaks each loop at a 0 V source in the bias
       with its real loads.
     - `bias_loop`: both loops are positive-feedback loops with a gain under
       one (peaks of -4.9 to -5.0 dB for the constant-gm loop and -7.9 to
       -8.1 dB for the PTAT loop at the three corners), so there is no unity-gain crossing and the row
       reads 180 degrees.
   * - RP1
     - The CPU budget could not hold at the first cut's cost.
     - fatal (CI completion on a 2-core machine)
     - As K4; budget 150 CPU-minutes until the model benches come.
     - doc/cpu_times.rst, as K4.
   * - RP2
     - A 1:10 outer pair at L = 0.5 um puts the common source near 28 mV at
       ss and -40 C, below any tail's Vdsat.
     - fatal (tail headroom)
     - Ratio, length and current of the outer pairs from an operating-point
       sweep at ss_cold: 1:20 at L = 1 um with 100 uA, as K2.
     - As K2.
   * - RP3
     - The decision budget counted from eval while the row counts from the
       clk pin.
     - serious (decision_time)
     - The decision testbench times from the clk pin to the latched output.
     - `decision` at ss_cold: 1.243 ns against 1.6 ns. At ff_hot 1.954 ns (the decision testbench run alone on the same circuits), and
       up to 2.385 ns at the crossed corners with 105 C (open, signoff/pending).
   * - RP4
     - A drift budget per threshold conflicts with the DNL allocation, and a
       common change of scale is harmless to terminal-based DNL.
     - serious (dnl, inl)
     - Budget the difference between neighbours' drifts from the terminal
       line at 0.17 LSB; keep the scale window 0.97 to 1.10 for the SNDR.
     - `linearity` prints terminal_drift_lsb of each comparator and
       terminal_drift_step_lsb: at most 0.138 LSB at ss_cold and 0.084 LSB at ff_hot at ss_cold and ff_hot.
   * - RP5
     - A metal resistor alone gives a scale of 0.84 at -40 C and 1.18 at
       105 C.
     - serious (sndr, trim rows)
     - Metal in series with a triode lvt device that carries most of the
       degeneration.
     - `linearity` threshold_scale 0.980 to 0.988 at ss_cold and 1.030 to 1.038 at ff_hot at ss_cold and ff_hot; `trim`
       at each process as K3.

Review of the corners and model landings
----------------------------------------

The first group (M) was found by reading the landed design and rerunning it
with a probe deck of the far-input memory. The second group (RM) was found by
hand in the revised plan's comparator stack. Each finding names the testbench
or run that covers it. The fixes for M1, M2, RM1 to RM4 were tried on the
schematic outside CI and are not in the landed comparator, because the trim
span and the monotonic decision broke (design notes, far inputs starve the
cascode), so those rows are open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - M1
     - Comparator 15 at its trip point: drains 0.36 V under regular-Vt
       cascodes at half the tail, gates 1.075 V and 0.725 V, so the high-gate
       device works in triode; after a cycle at -0.4 V the wide drain starts
       the next cycle 70 mV low.
     - high (sndr)
     - Open. lvt cascodes for the whole tail on a flat vcas near 1.40 V kept
       every device 60 mV or more from triode and the memory at 0.04 LSB at
       tt, on a stack not taken because its decision and trim broke (design
       notes).
     - `stack` prints the worst Vds - Vdsat of comparators 1, 8 and 15: -325
       to -333 mV on the present stack (row stack_saturation, open);
       `model_sndr` prints memory_worst_lsb over comparators 12 to 15
       (row memory_shift, open).
   * - M2
     - Both integrating nodes fall to 0.46 V in every cycle, 0.1 V above
       the drains, and the drains dip by 50 mV.
     - medium (kickback, memory)
     - Open. A vclamp line above vcas kept the cascodes saturated to the end
       of evaluation on the tried stack.
     - `stack` through precharge and evaluation.
   * - M3
     - trim_step 0.209 LSB at ff_hot: bow 1.054 times process spread 1.057
       against 1.071; unequal units on the two nodes were not tried.
     - medium (trim_step)
     - Unequal units (0.92 um and 1.16 um) on the tried stack left 0.202 LSB
       at ss_cold with a bow of 1.046 at both ends, which they do not cancel;
       on the present stack the trim is unchanged (0.209 LSB, open).
     - `trim` prints step_bow and mean_step_lsb at each corner.
   * - M4
     - 3.857 mW of 4 mW leaves 0.14 mW for a fix.
     - medium (analog_power)
     - The tried stack's latch added 0.29 mW; inner tails and pairs at 92/112
       gave 3.67 mW. The datasheet states the power at every corner and
       crossing (up to 6.57 mW at ff, -40 C, 1.98 V).
     - `power` at tt.
   * - M5
     - Testbenches in one Python module, a model file half parser, notes
       that no longer held, a 1,400-character open item.
     - low
     - Each command testbench is a file of benches/, the model reads a
       SystemVerilog include that Python writes and checks, the notes were
       corrected and each open item is one line.
     - The move changed no figure of `trim` and `decision` at tt, and
       `model_sndr` gave 22.299 dB before and after the include.
   * - M6
     - At ff, 1.62 V and -40 C the threshold follows the input two cycles
       back and the decision testbench stops.
     - medium (crossed corners)
     - Open with M1.
     - `make crossings` holds the crossing; its decision testbench stops
       there (open).
   * - M7
     - Fingers written as m=N share one mismatch draw (mult left at 1), so
       comparator 1 read 0.29 to 0.38 LSB.
     - high (threshold_sigma)
     - mult equal to m on every fingered device.
     - `offset` at threshold -7 (row threshold_sigma_comparator1) at three
       corners, and a unit test.
   * - RM1
     - At ss_cold a latch triggered one lvt threshold below vdda leaves 65 mV
       or less above a clamp that keeps the cascodes saturated.
     - high (decision_time)
     - Confirmed and worse in simulation: the nfet latch triggered 40 to
       100 mV above the clamp and did not regenerate. A latch triggered by
       pfets whose gates are the integrating nodes leaves 315 to 335 mV.
     - `stack` prints trigger_room_1_mv and trigger_room_8_mv (413 and 430 mV
       on the present, unclamped stack at ss_cold).
   * - RM2
     - A far comparator whose drain dips after its decision kicks the shared
       inputs while comparator 15 integrates.
     - high (kickback_shift)
     - Clamps that hold the cascodes saturated to the end of evaluation; on
       the tried stack the common source moved by under 2 mV.
     - `kickback` at every corner on the extracted comparator_edge, with the
       swings printed.
   * - RM3
     - The drain floor comes from the narrow device of comparator 15 at
       1.125 V, not from the wide one.
     - medium (memory)
     - In simulation the wide device carrying the whole tail with its gate at
       1.125 V set the floor, 25 to 30 mV above the narrow one.
     - `stack` names the worst device and corner.
   * - RM4
     - A vcas replica at a whole tail current costs 0.24 mW.
     - medium (analog_power)
     - No replica: vcas and vclamp come from the PTAT current through two
       resistors, 16 uA in all.
     - `power` at tt.
   * - RM5
     - Bias and clock sections still spoke of switched tails.
     - low
     - The tail always conducts; the gap serves the precharge devices and
       the latch.
     - `kickback` prints the source swing.
