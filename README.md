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
loads, in `signoff run signoff/kumlet.toml` of this revision ({RUN}). Corners
are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, resistors and capacitors
high) and ff_hot (ff, 105 C, 1.98 V, low). Rows in signoff/pending are open.

{RESULTS}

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
into build/tables/. `make cosim` builds the encoder's co-simulation library.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, clock_gen, comparator, comparator_edge, trim_bank, encoder_io |
| netlists/ | the fifteen-comparator array (flash) and the macro (kumlet) |
| rtl/ | the encoder and its co-simulation wrapper |
| benches/ | ngspice testbenches |
| kumlet/ | Python: searches, linearity, ramp analysis, command testbenches, sizing tables |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review, design notes, CPU times and plots |
