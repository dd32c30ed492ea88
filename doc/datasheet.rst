Kumlet datasheet
================

Kumlet is a 4-bit, 250 MS/s flash ADC hard macro on SKY130 for the I
baseband of a 2.4 GHz time-of-arrival ranging receiver. Its headline figure
is static linearity after trim, held over supply and temperature. It has no
reference ladder. Each of its fifteen comparators carries its threshold in
the widths of its input pair, and a 4-bit trim on its integrating nodes.

Every measured figure of Kumlet in this note names the sign-off run that made
it and says what was simulated: the schematic, an extracted layout or the
model. The results table and the curves are written by `make datasheet` from
the run named in them (|run|).

Design
------

::

                 vinp  vinn
                   |     |
     +-------------+-----+------------------------------+
     | fifteen comparators, threshold (k - 8) x 50 mV   |<-- trim1 .. trim15
     |   k = 1 to 14: comparator (schematic sizings)    |
     |   k = 15: comparator_edge (drawn, +7 LSB)        |
     +---+-------------------^--------------^-----------+
         | t[15:1]           | vbias, vcas  | pre_n
         v                   |              |
     +---+-----+         +---+--+     +-----+-----+
     | encoder |<--+     | bias |     | clock_gen |<-- clk
     +---+-----+   |     +------+     +-----+-----+
         |         |                        |
         |         +------- reg_clk --------+
         v
     dout[3:0]

We use the reduced-kickback integrating comparator of the published design
(see the last section). Both integrating nodes of a comparator are
precharged to near vdda while clk is low. While clk is high, the input pair
(nfet_01v8_lvt, L = 1 um) discharges them through a pair of cascodes, and
the node on the side with more current falls faster. Once one node has
fallen by about a threshold voltage, a cross-coupled latch regenerates and
an SR latch holds the decision through the next precharge. The pair is
sized W0 + dW against W0 - dW, so the currents balance at a built-in input
of (k - 8) x 50 mV for comparator k. Comparator 16 - k is comparator k with
its inputs and outputs swapped, so eight sizings serve all fifteen
thresholds.

Three choices hold the thresholds against the source impedance, the supply
and the temperature:

- The tail is never switched. The pair conducts in both phases, its drains
  sit under cascodes whose gates are on a static line (vcas), and the swing
  of the integrating nodes falls across the cascodes. The pair's source and
  drains stay nearly still, so little charge is kicked back into the source.
- A constant-gm bias with start-up holds the pair's overdrive over supply and
  temperature, and with it every built-in threshold and trim step. It drives
  vbias to the fifteen tail gates and vcas to the thirty cascode gates.
- Every threshold comes from a width ratio, and any capacitance ratio on the
  integrating nodes is made of devices of one kind, so it tracks the pair.

Each integrating node carries a trim bank of four lvt PMOS capacitors of 1, 2,
4 and 8 units, switched by the static trim bits. The two banks of a
comparator take complementary bits, so the total capacitance stays nearly
constant and the threshold moves with the offset-binary code. Code 8 is the
middle of the range.

clock_gen makes the precharge phase pre_n from clk, and reg_clk at the start
of precharge, when every decision is held in its SR latch. The encoder
registers the fifteen thermometer bits on reg_clk, replaces each bit by the
majority of itself and its neighbours, and registers the position of the top
of the corrected code as the binary code. A single bubble is removed by the
vote. Two or more adjacent bubbles can give a code far from the input (code 0
with t14 and t15 set reads 15). A comparator that has not decided when
precharge starts repeats its last decision.

Comparator 15 (comparator_edge) is drawn with a gdstk script, with a
common-centroid input pair, and its own sign-off configuration checks it
with Magic DRC and netgen LVS. Its extraction (capacitance only) stands in
position 15 in every testbench that simulates the array.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - analog in
     - Differential input, 0.9 V common mode, 0.8 V peak-to-peak
       differential full scale (1 LSB is 50 mV).
   * - clk
     - in
     - Conversion clock, 250 MHz. The comparators integrate the input while
       clk is high and precharge while it is low.
   * - rst_n
     - in
     - Encoder reset, active low, asserted asynchronously. dout reads 0 while
       it is asserted.
   * - trim1[3:0] to trim15[3:0]
     - static in
     - Offset-binary trim code of each comparator, on vdda levels (pins
       trimK_0 to trimK_3, trimK_0 the least significant). A higher code
       raises the threshold of comparators 8 to 15 and lowers that of
       comparators 1 to 7.
   * - dout[3:0]
     - out
     - Binary output code on vddd levels (pins dout0 to dout3). The
       conversion testbench reads the code of a sample 1 ns after the second
       rising clk edge that follows the sampling edge.
   * - vdda, vssa
     - supply
     - Analog supply of the bias, clock_gen and comparators.
   * - vddd, vssd
     - supply
     - Supply of the encoder and its input buffers.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Range
   * - Supply, vdda and vddd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 C
   * - Input common mode
     - 0.9 V
   * - Full scale
     - 0.8 V peak-to-peak differential
   * - Source impedance
     - 100 ohm per side
   * - Clock
     - 250 MHz, 50% duty
   * - Trim
     - found at 27 C and 1.8 V, then held

The trim code of comparator k is the one whose threshold lies nearest its
target, (k - 8) x 50 mV, at 27 C and 1.8 V. The linearity figures below use the
codes that the trim search of the linearity testbench finds so, held at
every corner. The sign-off corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C,
1.62 V, resistors and capacitors high) and ff_hot (ff, 105 C, 1.98 V, low).

Analog supply power
~~~~~~~~~~~~~~~~~~~

The row holds the analog power at tt only. The bias holds the comparators'
overdrive, so their tail current, and with it the power, rises at the cold
corners. We ran the power testbench (whole converter, full-scale sine at
2015/4096 of the clock, comparator 15 from its extracted layout) with
`signoff sim` at a9af9f8, whose circuits are those of the results table:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Corner or crossing
     - Analog power
   * - tt (27 C, 1.8 V)
     - 3.857 mW
   * - ss_cold (ss, -40 C, 1.62 V)
     - 4.364 mW
   * - ff_hot (ff, 105 C, 1.98 V)
     - 3.777 mW
   * - ss, -40 C, 1.98 V
     - 5.634 mW
   * - ss, 105 C, 1.62 V
     - 2.303 mW
   * - ff, 105 C, 1.62 V
     - 2.769 mW
   * - ff, -40 C, 1.98 V
     - 6.572 mW
   * - ff, -40 C, 1.62 V
     - 5.138 mW
   * - sf, 27 C, 1.8 V
     - 3.666 mW
   * - fs, 27 C, 1.8 V
     - 4.008 mW
   * - ss_cold with low resistors and capacitors
     - 4.611 mW
   * - ff_hot with high resistors and capacitors
     - 3.424 mW

Results
-------

One line is given for every row of the specification. The figure is the
worst over the row's corners and samples, as the sign-off run judges it
(for threshold_sigma, the sigma over 30 mismatch samples of each
threshold), and the margin is its distance to the limit, positive when the
row is met. A row marked open is listed with its reason among the project's
open items (signoff/pending), and "not measured" means that its testbench
was not part of the run. A second table gives what each row measures, in the
specification's words.

The column "From" says what was simulated:

- schematic: every block from its SPICE schematic with estimated wire loads.
- schematic, comparator 15 extracted: the whole array, with the extraction
  of comparator_edge in position 15.
- extracted comparator 15 in the schematic array: a figure of comparator 15
  alone, from its extraction, with the other fourteen as schematic loads.
- extracted comparator_edge: the extraction of comparator_edge alone, with
  the bias and, where the testbench clocks it, clock_gen from their
  schematics.
- model: the real-number SystemVerilog model with the encoder RTL.
- RTL and routed layout: the encoder's logic testbenches and its routed
  layout.

Where a row's figures come from more than one netlist, the others are named
in parentheses with the values that they hold for. The single-comparator
testbenches (offset, trim) simulate comparator_edge for threshold 7.

.. include:: datasheet_results.rst

Curves
------

.. figure:: datasheet_linearity.png

   DNL and INL after trim held from 27 C and 1.8 V, every sample at tt,
   ss_cold and ff_hot (schematic, comparator 15 extracted), |run|.

.. figure:: datasheet_spectrum.png

   Output spectrum at tt, full-scale sine at 2015/4096 of 250 MHz (model),
   |run|.

The model's SNDR against the whole transistor converter's: `make sine` at
0469974 runs model_sndr's block runs, then the trimmed transistor converter,
encoder included, and the model on the same coherent sine of 125 periods in
256 samples (no mismatch). This is not a row and is not run in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor converter
     - Model
     - Codes that differ
   * - tt
     - 22.36 dB
     - 22.38 dB
     - 91 of 256
   * - ss_cold
     - 24.79 dB
     - 25.45 dB
     - 60 of 256
   * - ff_hot
     - 21.89 dB
     - 20.97 dB
     - 120 of 256

.. figure:: datasheet_transfer.png

   Untrimmed transfer curve at tt, every trim code at 8 (schematic,
   comparator 15 extracted), |run|.

.. figure:: comparator_edge_layout.png

   Layout of comparator_edge as its gdstk script draws it (`make
   layout-png`).

Carrying the published design to SKY130
---------------------------------------

The comparator follows section 4.3 of G. Torfs, "A Robust 2.4 GHz
Time-of-Arrival Based Ranging System with Sub-Meter Accuracy: Feasibility
Study and Realization of Low Power CMOS Receiver" (doctoral thesis, Ghent
University, 2012): the built-in-threshold comparator with cascodes of
section 4.3.1 and the PMOS-capacitor calibration of section 4.3.2. That
design was built as a 4-bit converter in 0.18 um CMOS at 1.8 V. The thesis
mentions a later redesign of the converter for 0.13 um CMOS but gives no
figures for it, so we carried the 0.18 um design and its figures.

.. list-table::
   :header-rows: 1
   :widths: 16 34 16 34

   * - Quantity
     - Published, 0.18 um
     - In the thesis
     - Kumlet
   * - Full scale
     - 200 mV peak to peak, so 1 LSB is 12.5 mV
     - 4.3.3, 4.3.4
     - 800 mV peak to peak, 1 LSB is 50 mV
   * - Input pair
     - W0 + dW against W0 - dW, threshold (VGS - VTn)/2 x dW/W to first
       order (equation 4.31). The text gives no widths.
     - 4.3
     - nfet_01v8_lvt, L = 1 um, narrow against wide side from 7.78 against
       7.78 um (0 LSB) to 3.30 against 66.0 um (+7 LSB, 2 and 40 fingers of
       1.65 um); tails 112 um, and 96 um in comparators 1 and 15, at
       L = 0.5 um (netlists/flash.spice, cells/comparator_edge.spice)
   * - Overdrive of the pair
     - not given in the text
     - 4.3
     - I/gm of about 0.23 V summed over the two devices of a pair, the
       sizing target at tt (schematic, not a figure of the sign-off run)
   * - Kickback
     - 11.99 aC differential and 235.91 aC common-mode charge a cycle,
       against 92.51 aC and 309.53 aC for the earlier built-in-threshold
       comparator of figure 4.22, with 1 kohm in series with each input,
       100 mV differential input and a 1 GHz clock (simulation)
     - 4.3.3, table 4.2
     - threshold shift between 50 ohm and 1 kohm per side |kickback_shift|
       (extracted comparator 15 in the schematic array, |run|)
   * - Speed
     - comparator simulated at a 1 GHz clock; converter measured at 500 and
       700 MHz, ENOB at Nyquist 3.92 and 3.77. The text gives no decision
       time.
     - 4.3.3, 4.3.4, tables 4.2 and 4.3
     - 250 MHz clock; decision at 2 mV overdrive at ss_cold |decision_time|
       (extracted comparator 15 in the schematic array, |run|)
   * - Power
     - 106.5 uW a comparator at 1 GHz (simulation); converter core 4.43 mW
       at 700 MHz, 5.56 mW with its 1.13 mW input buffer (measured)
     - tables 4.2 and 4.3, 4.3.4
     - analog power at 250 MS/s and tt |analog_power| (schematic,
       comparator 15 extracted, |run|)
   * - Input noise
     - 0.66 mV rms, thermal, of a comparator (simulation)
     - table 4.2
     - |noise_stretch| rms (1 LSB is 50 mV), estimated from .noise
       (extracted comparator_edge, |run|)
   * - Linearity after trim
     - DNL under 0.19 LSB and INL under 0.27 LSB at 700 MHz, after a
       calibration at test (measured; the text of 4.3.4 gives 0.2 and
       0.25 LSB)
     - 4.3.4, table 4.3
     - DNL |dnl| and INL |inl| over the three corners, trim held from 27 C
       and 1.8 V (schematic, comparator 15 extracted, |run|)

The differences, and why we made them:

- Full scale. The specification sets 0.8 V peak to peak, four times the
  published 200 mV, so the outermost thresholds lie at 350 mV and the
  outer pairs run at a width ratio of 1 to 20, far beyond the small dW/W
  of equation 4.31. Every sizing was therefore bisected in simulation
  rather than taken from the equation. The low-side device of an outer pair
  carries the lower current density and sets the common source at the
  outermost trip point, so its ratio, length and tail current were chosen
  to keep the tail saturated at ss_cold.
- lvt input pair. The specification asks for nfet_01v8_lvt pairs. Its
  lower threshold leaves room for the tail under a common source that sits
  one Vgs below 0.725 V at the outermost trip point.
- Static tail and static cascode gates. In the published comparator the
  drains of the input pair are charged to ground rather than to the supply,
  and the cascodes reduce the swings of the pair's source and drains
  (section 4.3.3). Our first cut switched its tail, and the design review
  found its common source and drains moving with the clock in every cycle
  and kicking the input common mode through 1 kohm (review of the first
  cut, K1). The tail now conducts in both phases and the cascode gates
  sit on vcas, so the pair's source and drains stay nearly still.
  The price is static current in fifteen tails, which takes most of the
  analog power, and a memory of a far input. The cascodes are sized for
  half the tail current, so after a cycle with the input far from a
  threshold, in which one side carried all of it, the pair's drains take
  more than a cycle to recover. model_sndr measures the shift and the model
  carries it, and it is why sndr is open at tt and ff_hot, on the model and
  on the whole transistor converter alike (`make sine`; design notes, far
  inputs starve the cascode, and the sine's path between samples moves the
  thresholds).
- Trim. The published calibration sets the gate of a minimum PMOS
  capacitor between the logic levels to reach steps below one unit
  (equation 4.33). Our trim bits are static logic pins, so each node
  carries a binary bank that is fully switched, the two banks of a
  comparator take complementary codes, and the step is set by fixed
  capacitance of the same lvt PMOS kind on each node.
- Clock rate and bias. The specification sets 250 MS/s. The bias holds the
  pair's overdrive, so the tail current falls with temperature, and the
  slowest decisions come at 105 C rather than at the cold corner. The
  decision must stand before precharge starts at every corner.
- Kickback measure. The thesis gives the charge kicked back into a 1 kohm
  source. The specification's row is the threshold shift that the source
  impedance causes, which is what a converter sees, and no charge is
  measured here.
- Trim held over corners. The published linearity was measured after
  calibration at test. Ours is found once at 27 C and 1.8 V and held, so the
  figures include the drift of every threshold to the corner.
