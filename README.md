# Kumlet

Kumlet is a 4-bit, 250 MS/s flash ADC hard macro on SKY130 for the I baseband
of a 2.4 GHz time-of-arrival ranging receiver. It has no reference ladder.
Each of its fifteen comparators is a reduced-kickback integrating comparator
with its threshold built into the widths of its input pair, and with a 4-bit
PMOS-capacitor trim bank on each integrating node. A constant-gm bias holds
the pair's overdrive, a clock generator makes the non-overlapping eval and
pre_n phases, and a registered SystemVerilog encoder with bubble correction
gives the binary code. The comparator follows section 4.3 of G. Torfs, "A
Robust 2.4 GHz Time-of-Arrival Based Ranging System with Sub-Meter Accuracy"
(doctoral thesis, Ghent University, 2012), carried from its 0.18 um, 200 mV
design to this kit and a 0.8 V full scale.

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
 bias ──── vbias to the fifteen tail gates
 clk ───── clock_gen ── eval, pre_n (comparators), reg_clk (encoder)
 t[15:1] ─ encoder (registered, majority-of-three bubble correction) ── dout[3:0]
```

## Results

Every row of the specification, from the schematic with estimated wire
loads, in the `signoff run signoff/kumlet.toml` that `.ci/run` made on a clean
clone; its verdict is SIGNOFF OPEN. Corners are tt (27 C, 1.8 V), ss_cold (ss,
-40 C, 1.62 V, resistors and capacitors high) and ff_hot (ff, 105 C, 1.98 V,
low). Rows in signoff/pending are open, each with its reason. The converter's
ramp at typical is in doc/convert_tt.png, a copy of the plot that
`make convert` writes.

| Row | Limit | Figure, worst (range) | Where | From | Status |
|---|---|---|---|---|---|
| dnl | ≤ 0.4 LSB | 0.628 LSB (0.120 to 0.628) | ss_cold sample 3 | schematic | open |
| inl | ≤ 0.5 LSB | 0.649 LSB (0.087 to 0.649) | ss_cold sample 1 | schematic | open |
| missing_codes | ≤ 0 codes | 0 | all nine runs | schematic | met |
| threshold_sigma | ≤ 0.35 LSB | 0.310 LSB (0.106 to 0.310) | tt, threshold 6 | schematic | met |
| trim_span | ≥ 2.8 LSB | 2.46 LSB (2.46 to 3.25) | ss_cold, threshold 0 | schematic | open |
| trim_step | ≤ 0.2 LSB | 0.231 LSB (0.174 to 0.231) | ff_hot, threshold 0 | schematic | open |
| kickback_shift | ≤ 0.15 LSB | 0.648 LSB (0.324 to 0.648) | ss_cold | schematic | open |
| decision_time | ≤ 1.6 ns | 1.466 ns | ss_cold | schematic | met |
| sndr | ≥ 23.5 dB | not measured | | model, not built | open |
| sndr_stretch | ≥ 24.5 dB | not measured | | model, not built | stretch |
| model_agreement | ≤ 0.1 LSB | not measured | | model, not built | open |
| analog_power | ≤ 4 mW | 1.690 mW | tt | schematic | met |
| noise_stretch | ≤ 0.03 LSB | 0.0248 LSB (0.0116 to 0.0248), estimated from .noise | ff_hot | schematic | stretch, met |
| function_typical | ≤ 1 code | 1 | tt | schematic | met |
| function_corners | ≤ 0 codes | 0 | tt, ss_cold, ff_hot | schematic | met |
| bias_startup | ≤ 20 us | 11.2 us (6.6 to 11.2) | ss_cold | schematic | met |
| encoder_bench | ≤ 0 samples | not measured | | logic, not built | open |
| encoder_bench_length | ≥ 4096 samples | not measured | | logic, not built | open |
| encoder_reset | ≤ 0 cycles | not measured | | logic, not built | open |
| encoder_setup_slack | ≥ 0 ns | not measured | | flow, not built | open |
| encoder_hold_slack | ≥ 0 ns | not measured | | flow, not built | open |
| encoder_route | ≤ 0 violations | not measured | | flow, not built | open |
| search_settled (own row) | ≤ 2 mV | 1.35 mV (0.86 to 1.35) | ss_cold sample 3 | schematic | met |

## Tools

The project needs the sign-off command `signoff` (installed on the
development machines), ngspice 45 with d_cosim and vlnggen, Verilator, Yosys
and Python 3 with numpy, matplotlib and pytest. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

## Use

On a fresh machine:

```
make convert    # whole converter at typical on a ramp; codes plotted to build/convert.png
make check      # unit tests, then signoff run on every configuration in signoff/
```

`make tables` builds the gm/ID and delay tables that the sizing comments cite
into build/tables/, and writes the plot doc/lvt_gm_id.png from them. `make cosim` builds the encoder's co-simulation library.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, clock_gen, comparator, comparator_edge, trim_bank, encoder_io |
| netlists/ | the fifteen-comparator array (flash) and the macro (kumlet) |
| rtl/ | the encoder and its co-simulation wrapper |
| benches/ | ngspice testbenches |
| kumlet/ | Python: searches, linearity, ramp analysis, command testbenches, sizing tables |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review, design notes, CPU times and plots |
