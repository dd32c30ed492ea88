# Kumlet

Kumlet is a 4-bit, 250 MS/s flash ADC hard macro on SKY130 for the I baseband
of a 2.4 GHz time-of-arrival ranging receiver. It has no reference ladder.
Each of its fifteen comparators is a reduced-kickback integrating comparator
with its threshold built into the widths of its input pair, and with a 4-bit
PMOS-capacitor trim bank on each integrating node. A constant-gm bias holds
the pair's overdrive and gives the cascode line, a clock generator makes the
precharge phase pre_n and the encoder's register clock, and a registered
SystemVerilog encoder with bubble correction gives the binary code. The
comparator follows section 4.3 of G. Torfs, "A Robust 2.4 GHz Time-of-Arrival
Based Ranging System with Sub-Meter Accuracy" (doctoral thesis, Ghent
University, 2012), carried from its 0.18 um, 200 mV design to this kit and a
0.8 V full scale.

The input is differential, 0.8 V peak to peak around 0.9 V (one LSB is
50 mV), driven through 100 ohm per side. The supply is 1.62 to 1.98 V and the
temperature -40 to 105 C.

```
 vinp, vinn ──┬──────────────┬── ... ──┬────────────────┐
              │              │         │                │
          ┌───┴───┐      ┌───┴───┐ ┌───┴───┐    ┌───────┴────────┐
          │ cmp 1 │ ...  │ cmp 8 │ │  ...  │    │comparator_edge │   trimK[3:0] per comparator,
          │-7 LSB │      │ 0 LSB │ │       │    │ +7 LSB, cmp 15 │   two trim_bank each
          └───┬───┘      └───┬───┘ └───┬───┘    └───────┬────────┘
          t1 ◄┘          t8 ◄┘         │           t15 ◄┘
 bias ──── vbias to the fifteen tail gates, vcas to the thirty cascode gates
 clk ───── clock_gen ── pre_n (comparators), reg_clk (encoder)
 t[15:1] ─ encoder (registered, majority-of-three bubble correction) ── dout[3:0]
```

Each comparator's tail is never switched: the pair conducts in both phases,
its drains sit under cascodes on the static vcas line, and the swing of the
integrating nodes falls across the cascodes. Comparator 15 (comparator_edge)
is drawn with a gdstk script, with a common-centroid input pair, and its
extraction stands in position 15 of the array in every testbench that
simulates comparators.

## Model

rtl/kumlet_model.sv is a real-number model of the converter. At each rising
clk every comparator compares the sampled input with its threshold after
trim plus a kickback memory term. The memory is linear in the previous
sample on each side of the threshold, from nothing at the threshold to the
shift measured after a cycle at that end of the range. An input within the
metastability window of a threshold gives a decision from a seeded draw. The
fifteen decisions go to rtl/encoder.sv itself, clocked on the clk fall as
reg_clk is in the circuit. Its parameters are an include file,
kumlet_model_parameters.svh, that kumlet/model.py writes, after checking every
value, into the folder where it compiles the model.

The model's parameters come from block runs at the corner that signoff
names. model_sndr runs the trim search at 27 C and 1.8 V, bisects every
array-loaded comparator at the corner, times comparator 15 at 32 mV and
2 mV of overdrive to find the overdrive below which it misses reg_clk, and
bisects comparators 12 to 15 after a cycle at each end of the range; the
largest of those shifts is memory_worst_lsb. The memory of comparators 9 to
11 is interpolated over their distance from mid-scale between comparator 8,
whose pair is symmetric and which has none, and comparator 12, and
comparators 1 to 7 take the memory of their mirror images.
The model then converts 4096 samples of a full-scale sine at 2015/4096 of
the clock. model_check trims comparators 7 to 9, bisects them at the corner
and compares the model's three mid-scale transitions with those of the whole
transistor converter, encoder included, on ramps of 0.02 LSB steps in windows
of 0.6 LSB around each. The three windows run side by side as three ngspice
processes; each converts its window's two ends first and ends there if the
transition lies outside, and then the other two are stopped.

## Results

Every row of the specification and the project's own rows, from the
`signoff run signoff/kumlet.toml` that `.ci/run` made on a clean clone of
commit 8cf7329; its verdict is SIGNOFF OPEN. Corners are tt (27 C, 1.8 V),
ss_cold (ss, -40 C, 1.62 V, resistors and capacitors high) and ff_hot (ff,
105 C, 1.98 V, low). "Schematic" means the schematic of every block with
comparator 15 from the extraction of its drawn layout (capacitance only);
"extracted" means a figure that comparator 15 alone gives; "model" means the
real-number model with parameters from that run's block runs. Rows in
signoff/pending are open, each with its reason. doc/datasheet.rst has the
same table with margins, and its curves.

| Row | Limit | Figure, worst (range) | Where | From | Status |
|---|---|---|---|---|---|
| dnl | ≤ 0.4 LSB | 0.175 LSB (0.109 to 0.175) | tt sample 3 | schematic | met |
| inl | ≤ 0.5 LSB | 0.183 LSB (0.087 to 0.183) | ff_hot sample 2 | schematic | met |
| missing_codes | ≤ 0 codes | 0 | all nine samples | schematic | met |
| threshold_sigma | ≤ 0.35 LSB | 0.271 LSB (0.095 to 0.271), 30 samples a threshold | tt, threshold 6 | schematic | met |
| trim_span | ≥ 2.8 LSB | 2.813 LSB (2.813 to 2.973) | ss_cold, threshold 7 | schematic; threshold 7 extracted | met |
| trim_step | ≤ 0.2 LSB | 0.209 LSB (0.191 to 0.209) | ff_hot, threshold 7 | schematic; threshold 7 extracted | open |
| kickback_shift | ≤ 0.15 LSB | 0.0625 LSB (0.0125 to 0.0625) | tt | extracted | met |
| decision_time | ≤ 1.6 ns | 1.243 ns | ss_cold | extracted | met |
| sndr | ≥ 23.5 dB | 22.36 dB (22.36 to 25.31) | tt; 22.58 dB at ff_hot | model | open |
| sndr_stretch | ≥ 24.5 dB | 22.36 dB | tt | model | stretch, missed |
| model_agreement | ≤ 0.1 LSB | 0.04 LSB (0.02 to 0.04) | tt | model against schematic | met |
| analog_power | ≤ 4 mW | 3.857 mW on the 2015/4096 sine | tt | schematic | met |
| noise_stretch | ≤ 0.03 LSB | 0.0498 LSB (0.0174 to 0.0498), estimated from .noise | ff_hot | extracted | stretch, missed |
| function_typical | ≤ 1 code | 1 | tt | schematic | met |
| function_corners | ≤ 0 codes | 0 | tt, ss_cold, ff_hot | schematic | met |
| bias_startup | ≤ 20 us | 11.3 us (7.1 to 11.3) | ss_cold | schematic | met |
| bias_loop | ≥ 45 deg | 180 deg: both loops have a gain under one and no unity-gain crossing | all three | schematic | met |
| encoder_bench | ≤ 0 samples | 0 | | RTL and model in Icarus | met |
| encoder_bench_length | ≥ 4096 samples | 23838 | | RTL and model in Icarus | met |
| encoder_reset | ≤ 0 cycles | 0 | | RTL in Icarus | met |
| encoder_setup_slack | ≥ 0 ns | 0.128 ns | slow (ss, 1.60 V, -40 C) | routed encoder | met |
| encoder_hold_slack | ≥ 0 ns | 0.339 ns | slow and fast | routed encoder | met |
| encoder_route | ≤ 0 violations | 0 | | routed encoder | met |
| search_settled (own) | ≤ 2 mV | 1.27 mV (0.80 to 1.27) | ss_cold sample 2 | schematic | met |
| search_settled_vcas (own) | ≤ 5 mV | 4.83 mV (2.45 to 4.83) | ss_cold sample 2 | schematic | met |
| trim_reach (own) | ≤ 0 comparators | 0 | all nine samples | schematic | met |
| decisions_taken (own) | ≤ 0 windows | 0 | all nine samples | schematic | met |
| memory_shift (own) | ≤ 0.1 LSB | 2.39 LSB (0.69 to 2.39), 1.66 LSB at tt | ff_hot, comparator 15 after -0.4 V | schematic; comparator 15 extracted | open |
| stack_saturation (own) | ≥ 50 mV | -333 mV (-333 to -325) | ff_hot, comparator 15's wide device | schematic; comparator 15 extracted | open |
| edge_threshold (own, signoff/comparator_edge.toml) | 280 to 420 mV | 355 mV at tt (344 at ss_cold to 368 at ff_hot) | all three | extracted | met |

model_sndr measured, in the same run, comparators 12 to 14 reading 0.31 to
0.84 LSB high at tt after a cycle at -0.4 V. Its metastability window came out at 9 uV
(tt), 3 uV (ss_cold) and 135 uV (ff_hot), an extrapolation of the latch's
regeneration that is known only roughly and stays under 0.003 LSB. The
linearity testbench also prints, for its first sample at each corner, each
comparator's drift from 27 C to the corner less the terminal line: the
largest difference between neighbours is 0.138 LSB at ss_cold and 0.063 LSB at
ff_hot, and the threshold scale lies within 0.980 to 1.038. The kickback
testbench prints, for comparator 15 with 1 kohm per side, the moves from the
start of evaluation to the decision: the pair's common source by -10.2 to
-15.4 mV, its drains by -10.8 to -56.5 mV, and a differential input kick of
-13.6 to -17.5 mV at the decision. comparator_edge passes Magic DRC and
netgen LVS in `signoff run signoff/comparator_edge.toml`, and its planted
layout fault (its pair's second row mirrored with the side swap) is caught
by LVS. The other planted faults are caught too: the bias without start-up by
bias_startup, two trim bits of comparator 8 crossed in the macro netlist by
model_agreement (a transition outside its window, at least 0.29 LSB from the
model), and the bubble correction reading the wrong neighbour by
encoder_bench. The crossed corners are recorded in doc/crossings.rst, and CPU
times in doc/cpu_times.rst.

## Known weaknesses

- Memory of a far input (memory_shift and stack_saturation above). The
  high-gate device of each skewed pair works in triode under regular-Vt
  cascodes sized for half the tail current, and after a cycle at the far end
  of the range the wide side's drain starts the next cycle low. A sine near
  Nyquist puts nearly every top sample right after a bottom one, so the model
  misses the sndr row, and the whole trimmed transistor converter gives
  22.4 dB at tt, 24.8 dB at ss_cold and 21.9 dB at ff_hot on a sine of 125
  periods in 256 samples (`make sine` at 0469974, no mismatch). Every
  wide-side cascode that removed the memory, and a higher vcas, raised the
  kick of the far comparators on the shared inputs past the kickback_shift
  row. A saturated stack (lvt cascodes for the whole tail, a clamp line above
  vcas, a pfet-triggered latch) met the stack rule and the sndr row on the
  schematic, with a memory of 0.04 LSB at tt and ss_cold and 0.11 LSB at
  ff_hot, but was not taken: drawn, its 2 mV decision took
  2.1 ns at ss_cold and its trim span fell to 2.37 LSB
  (doc/design_notes.rst). The model's memory term follows the previous sample
  alone; the sine's path between samples also moves the inner thresholds,
  which the model does not hold.
- The hot corners are the slowest. The bias holds the overdrive, so the tail
  current at 105 C is about half of that at -40 C. A 2 mV decision takes
  1.95 ns at ff_hot and up to 2.385 ns at the crossed corners with 105 C
  (decision testbench), against the 1.6 ns that the specification sets at
  ss_cold. At ss, 1.62 V, 105 C a 2 mV decision can come after reg_clk or
  not at all, and the code then takes the comparator's previous decision.
- trim_step: at threshold 7 the steps bow at the ends and the mean step
  spreads by 5.7% from ss to ff. At the skewed processes the span falls to
  2.59 LSB (sf) and the step rises to 0.213 LSB (fs).

## Tools

The machine must already have the sign-off command `signoff`, ngspice 45
with d_cosim and vlnggen, Verilator, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts under `FLOW_HOME`, Magic, netgen, KLayout, the sky130A
kit under `PDK_ROOT`, and Python 3 with pip. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending. The Python packages
that the project imports (numpy, matplotlib, pytest, gdstk) are pinned in
requirements.txt, and `make deps` installs them; every make target that runs
Python depends on it.

## Use

On a fresh machine, as the first command:

```
make convert    # whole converter at typical on a ramp; codes plotted to build/convert.png
make check      # unit tests, then signoff run on every configuration in signoff/
```

`make layout` draws comparator_edge into build/layout/. `make logic` runs
the encoder's reset test and its self-checking testbench around the model in
Icarus, once for each of three parameter sets of the model, and
`make encoder-flow` takes the encoder through the stock OpenROAD flow on
sky130hd into build/flow/ (the flow's own `make lvs` fails as installed and
is left out). `make datasheet BUILD=... RUN=...` remakes the
datasheet's table and curves from a finished sign-off run. `make crossings`
runs each block's shortest testbench at the crossed corners, outside CI.
`make sine` (SINE_CORNERS=tt by default) runs model_sndr's block runs, then
the whole trimmed transistor converter and the model on the same coherent
sine of 125 periods in 256 samples, and prints both SNDRs and the codes that
differ; no row uses it, and it takes about 25 minutes a corner.
`make tables` builds the gm/ID and delay tables that the sizing comments cite
into build/tables/. `make cosim` builds the encoder's co-simulation library.
`.ci/run` installs what it uses and runs `make check`.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, clock_gen, comparator_core, comparator, comparator_edge, trim_bank, encoder_io |
| netlists/ | the fifteen-comparator array (flash) and the macro (kumlet) |
| layout/ | the gdstk script of comparator_edge |
| rtl/ | the encoder, its co-simulation wrapper and the real-number model |
| flow/ | the encoder's OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice testbenches; the command testbenches, a file each (linearity, trim, offset, kickback, decision, edge_threshold) and one for the three model testbenches (model); the encoder's logic runs; the SystemVerilog testbenches of the encoder and the model |
| kumlet/ | Python: searches, linearity, ramp analysis, SNDR and transition levels, the model's runner, what the command testbenches share (testbench) and the whole converter's deck (converter), the flow's reports, the datasheet, crossed-corner tables, sizing tables |
| signoff/ | sign-off configurations, the locked limits and the open items |
| crossings/ | the configuration of the crossed corners |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | datasheet, design review, design notes, crossed corners, CPU times and plots |
