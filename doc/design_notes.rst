Design notes
============

Each entry is a failure met while Kumlet was built, with its
cause and the fix. Figures come from ngspice runs of the schematic, named with
the testbench and corner that made them.

Comparator
----------

Slow integration with a 60 uA tail
   With 60 uA of tail current and regular-Vt latch nfets, a 2 mV overdrive
   took about 2 ns from eval at tt and gave no decision inside the window at
   ss_cold. The latch nfets have their sources on the integrating nodes, near
   1.2 V, so body effect raised their threshold to about 0.8 V and the nodes
   had to fall that far before regeneration. The latch nfets moved to
   nfet_01v8_lvt and doubled the tail current density to 15 uA/um (120 uA in
   an 8 um tail).

Tail gate switch stalled at ss_cold
   A single nfet passing vbias (about 0.85 V at ss_cold) had only 0.8 V of
   gate drive less a body-affected threshold, so the tail gate crept up over
   the whole window and the comparator never decided. A transmission gate
   (lvt nfet and pfet) fixed it, and 1 um and 3 um gates still left the tail
   0.5 ns short of vbias. The switch later kicked the inputs (below), and the
   tail gate now sits on vbias with no switch.

Outermost threshold too slow
   The +7 LSB comparator with 20 fF of fixed capacitance on its narrow side
   decided in 2.1 ns at ss_cold, because the extra capacitance lowers the
   discharge rate of both nodes at the trip point. It now takes its threshold
   mostly from a 1:10 width ratio with 6 fF of fixed capacitance, and a 12 um
   tail. The decision testbench gives 1.46 ns at ss_cold in the array.

Thresholds set against an ideal reference
   The first sizings were found with an ideal 120 uA reference and an ideal
   clock. In the array with the real bias the thresholds moved by up to
   46 mV (0.9 LSB). Each sizing was then set by bisection on a single
   comparator with the real bias and clock_gen. They are now bisected to
   (N x 50 + 5) mV at mid-code, half a trim step above the middle of the range.

Trim span too large
   PMOS units of 0.84 um x 0.5 um gave a 4.4 LSB span. The units are now
   0.42 um x 0.35 um with a fixed capacitor of their kind on each node, sized
   for a span near 2.9 LSB. A span well above 2.8 LSB forces
   steps above 0.2 LSB, because the step shape (largest over mean) is 1.01 to
   1.1 here.

History in the pair's drains
   The input pair's drains are charged only through the cascodes during
   precharge, so the side that fell further in the last decision started the
   next one lower. A pfet between the two drains, on during precharge,
   equalized them in the first cut.

Switched tail kicked the inputs
   The first comparator switched its tail gate and left its cascode gates on
   vdda, so the pair's common source moved by about 0.6 V and its drains from
   1.1 V to ground in every cycle. With 1 kohm per side the input common mode
   swung from 650 mV to 1300 mV at tt. The tail is now never switched, the
   cascode gates sit on a static line (vcas) from the bias, and the pair
   conducts in precharge too, its current supplied through the precharge
   pfets. The integration window is pre_n alone.

Drains collapsed after the decision
   With a static tail and no other change, both integrating nodes still fell
   to ground late in evaluation, the cascodes left saturation and the pair's
   drains and source followed. The wide device's drain then recovered slowly
   in precharge, and a staircase search found thresholds 2.5 mV apart
   depending on the direction of approach. An lvt follower on each
   integrating node, gated from vcas, now carries the pair's current once its
   node falls below the decision level, about 0.2 V above the drain, so the
   drains and the source stay put through the whole cycle.

Precharge level remembered the last decision
   With 1 um cascodes in triode at the clamp level, and with 1.5 um precharge
   pfets carrying 50 uA at ss_cold, the integrating nodes started the next
   evaluation 10 to 17 mV apart after opposite decisions (about 5 mV at the
   input). The cascodes went to 4 um and the precharge pfets to 3 um, and the
   start levels then agreed within 0.2 mV. Both grew again with the tails,
   to 5.2 um and 4 um.

Latch nodes remembered the SR latch state
   The pre_n edge kicks the latch nodes above vdda through the precharge
   pfets. Driving the SR latch's NAND inputs directly, that kick differed by
   about 7 mV between the two sides according to the last decision, because
   the NAND input capacitance follows its output state. Each latch node now
   drives an inverter, whose state is the same in every precharge, ahead of a
   NOR latch.

Large trim bits were weaker than their weight
   The falling integrating node pulls every trim gate line through its unit
   capacitors. With minimum bit inverters on one bank and the trim pins on the
   other, the eight-unit bit bounced most, and the step across code 7 to 8 was
   13% smaller than the others. Both banks now have inverters, weighted like
   the bits, so every bit loses the same small fraction.

Trim steps bowed at the ends of the range
   The complementary banks change the capacitance ratio faster near codes 0
   and 15, so with a pair running at I/gm of about 0.2 V the end steps were up
   to 6% above the middle ones. The pairs are sized for a common I/gm, the
   fixed pfet capacitor sets the step, and the 3 um precharge pfets take out
   part of the bow: the shape is 1.04 at 0 LSB and 1.02 at +7 LSB at tt.

Decision too slow with a large integrating node
   Fixed capacitance of the trim units' kind, added to bring the step to
   0.19 LSB, slowed the +7 LSB decision at ss_cold from 1.39 ns to 1.68 ns.
   Comparators 1 and 15 got 1.5 times the tail current of that sizing, with
   their pair widened to keep its current density.

Fingers moved the thresholds
   The models are binned by finger width, and a device written with nf is
   binned by its whole width: 40 fingers of 1.185 um carried 38 uA where the
   same device written with nf=40 carried 46 uA. Fingered devices (the drawn
   pair, every tail and the bias's copy of it) are written as one finger with
   m, which shares one mismatch draw among the fingers. The drawn
   comparator_edge has a draw per finger.

Extracted wiring slowed the decision
   The drawn comparator_edge put 3.3 to 5.3 fF of wire on the latch nodes,
   the SR inputs and the outputs, against 0.5 fF estimated, and its decision
   at ss_cold went from 1.03 ns to 1.74 ns. The latch node only falls to the
   clamp level, so the SR input inverters are wide lvt pfets, and the NOR pair
   is twice as wide.

Decisions late at ff_hot
   At 105 C the bias holds the overdrive with about two thirds of the 27 C
   current, and the drawn +7 LSB comparator took about 2.16 ns from the clk
   edge to set its SR latch at 12 mV from its threshold. The encoder's
   register clocked on the fall of eval, 2.1 ns after the edge. reg_clk now
   follows pre_n, so the register samples after precharge has started, when
   the SR latches hold, about 0.1 ns later. The searches judge a decision at
   the SR latch inputs, because the latch nodes only fall to the clamp level,
   which lies near vdd/2 at ff_hot.

Large input steps remembered
   A decision 2.7 mV above the +7 LSB threshold came out below when the cycle
   before lay 273 mV lower, and right after a step of 73 mV. The wide
   device's drain follows the current split, and its cascode takes about
   1.5 ns to bring it back after a large change. The static searches now
   order their windows by level, rising and falling on alternate batches, and
   hold an input that moves more than 2 LSB for a cycle before it is read.
   The effect itself stays in the circuit: model_sndr measures it as the
   threshold after a cycle at each end of the range, and the model carries it.

Trim steps depended on the time step
   With the search decks' tolerances (KLU, 200 ps, reltol 2e-3) the trim
   span at threshold 0 came out 3% lower at tt than with 20 ps steps and the
   default tolerances, and the largest step 3% lower. The trim testbench now
   runs with 20 ps steps, which moved the span by under 0.5% from 100 ps.

Kickback threshold read before the input settled
   With 1 kohm per side the input pins settle with a time constant near 1 ns,
   so a threshold probed 1.2 ns after a step of 2 LSB measured that settling,
   and the 1 kohm threshold moved by 0.46 LSB. Each level is now held for two
   cycles and the second decision is read, which gives the static threshold.

Slowest decision at ff_hot, not at ss_cold
   The bias holds the overdrive, so the tail current at 105 C is about two
   thirds of its 27 C value and under half of its -40 C value. The decision
   testbench gave 2.24 ns at ff_hot for the drawn +7 LSB comparator against
   1.41 ns at ss_cold, and in the kickback testbench at ff_hot a 2 mV
   decision at 1 kohm did not come before precharge. Smaller SR input
   inverters did not help: on a single comparator at ff_hot they gave 2.18 to
   2.29 ns against 2.21 ns, and slowed ss_cold from 1.29 ns to up to 1.73 ns.
   Tails and pairs grew by 4/3 (inner tails 84 to 112 um, outer 72 to
   96 um), with the cascodes and precharge pfets, which keeps every current density and
   so every threshold within 1 mV. The analog power rose from 3.0 mW to
   3.8 mW at tt. With the final sizing the decision testbench gives 1.24 ns
   at ss_cold and 1.95 ns at ff_hot. The hot corners stay the slowest, and
   at the crossed corners with 105 C the decision takes longer than the
   1.6 ns that the specification sets at ss_cold (open).

Kickback testbench stopped at ff_hot
   The kickback testbench required the 2 mV decision at 1 kohm within
   2.5 ns of the clk edge and failed at ff_hot, where it came later (the
   decision described above). A fixed 2.5 ns also lay after the start of
   precharge, when a late SR input no longer counts. The testbench now
   requires the decision before pre_n falls, measured in the same cycle, and
   fails otherwise; with the 4/3 tails it holds at every corner.

Metastable windows counted as missed decisions
   The decisions_taken row counted any window without a decision more than
   2 mV (the decision overdrive) from the threshold found. At ff_hot one
   window 2.6 mV from the +7 LSB threshold took over 2.5 ns, so the row
   failed on a metastable window. A window must now decide beyond 0.1 LSB
   (5 mV) of its threshold, which a test of far_from pins on both sides.

Wider cascodes and precharge pfets collided in the layout
   With the 4/3 tails the cascodes (2 fingers of 2.6 um) and the precharge
   pfets (2 fingers of 2 um) both reached into the channel between the latch
   rows, and the layout script's own spacing check found their diffusions
   and li1 closer than the rules allow. Moving the cascodes sideways put
   them under an n-well edge and broke DRC and LVS. Both are now four short
   fingers (1.3 um and 1 um), written so in the schematic, and DRC and LVS
   pass.

Testbench loads left at the old sizes
   The startup, bias_loop and clock_phases testbenches model the array's
   load on the bias and clock_gen with their own devices. After the tails
   grew they still held 84 um tails, fourteen of them where the array has
   thirteen, and the old cascode and precharge widths. They now hold twelve
   112 um tails plus the measured one, two 96 um tails, 120 cascode fingers
   of 1.3 um and the four-finger precharge pfets; start-up at ss_cold stayed
   at 11.3 us.

Far inputs starve the cascode (open)
   After a cycle at the far end of the range the outer thresholds lie well
   off their static values. model_sndr measures it at tt: after a cycle at
   -0.4 V, comparator 15 reads 1.66 to 1.69 LSB high and comparator 12 reads
   0.29 LSB high (input stepped 1.2 ns before the edge; the path of a sine
   leaves less on the outer comparators, below). The cascodes are sized for
   half the tail current, and with the input far from the threshold one side
   carries all of it. That
   cascode's source falls to about 0.3 V, the wide input device goes into
   triode and the common source sinks to 0.2 V. When the input steps back,
   the wide device's gate also kicks the common source down by about 150 mV,
   and the starved cascode recharges the drain too slowly. The drain then
   starts the next evaluation 60 to 100 mV low. Wider clamp followers changed
   nothing.

   The 2015/4096 sine puts nearly every top sample right after a bottom one,
   so this memory costs the model's SNDR 3.0 dB at tt (22.3 dB against 25.3 dB
   for the same thresholds without memory, model_sndr in the CI run of
   ef3d4b7), and the whole transistor converter misses the row too (make
   sine, below). A wide-side cascode
   for the whole tail current removes the memory, but every configuration
   tried moved kickback_shift or the trim rows out of their limits. The
   kickback testbench ran on the schematic array for each, with
   comparator_edge in position 15:

   - 10.4 um / 0.5 um on both sides: memory 0.0125 LSB, kickback_shift
     0.2625 LSB at tt and 0.3625 LSB at ss_cold (extracted comparator_edge).
   - 10.4 um / 1 um on both sides: memory 0.21 LSB at tt, kickback_shift
     0.2375 LSB at tt.
   - 15.6 um / 1 um on the wide side of all fourteen skewed comparators:
     memory 0.04 to 0.19 LSB, kickback_shift 0.19 LSB at tt and 0.34 LSB at
     ss_cold. 7.8 um and 10.4 um gave 0.16 and 0.24 LSB at ss_cold.
   - The same on comparators 2 to 14 alone: 0.19 LSB at ss_cold. On
     comparators 1 and 15 alone: 0.14 LSB at ss_cold. The kick comes from the
     far comparators, whose starved cascodes had kept their drains still.
   - On comparator 15 alone, its pair bisected again to its old threshold:
     0.04 LSB at tt and 0.06 LSB at ss_cold, and its memory fell to
     0.16 LSB. Comparators 13 and 14 keep about 0.5 and 0.8 LSB of memory
     (single-comparator probe), and with those the model still gives
     23.7 dB at tt.
   - On comparators 1, 2, 14 and 15, each pair bisected again: 0.21 LSB at
     ss_cold.
   - On comparators 1 to 3 and 13 to 15, each pair bisected again:
     0.29 LSB at ss_cold, and the trim at threshold 7 stepped by 0.23 LSB
     and at threshold 6 spanned only 2.59 LSB (trim testbench, schematic).

   A comparator on its own showed no shift between 50 ohm and 1 kohm with
   either cascode, so the shift is the kick of the far comparators on the
   shared inputs. kickback_shift and the trim rows are rows of the
   specification, so the cascodes stay at 5.2 um / 1 um and sndr is listed
   in signoff/pending with these records.

Trim span and step over process (open)
   The span follows the pair's operating point as well as the capacitors.
   With the saturated pair of the 10.4 um cascodes, 3.75 um of fixed
   capacitance gave only 2.22 to 2.36 LSB; with the 5.2 um cascodes the same
   capacitor gave about 3.4 LSB. The fixed capacitors are now 5.9 um inside
   and 3.855 um on the drawn comparator: spans of 2.81 to 2.97 LSB and
   largest steps of 0.191 to 0.209 LSB (trim testbench at tt, ss_cold and
   ff_hot). At threshold 0 both rows hold. At threshold 7 the mean step
   spreads by 5.7% from ss to ff and the steps bow by 1.054 at ff, so a span
   of 2.8 LSB at ss leaves a largest step of 0.209 LSB at ff. The three
   recorded attempts at trim_step: the first cut's MIM capacitors (0.231 LSB),
   a fixed capacitor of the trim units' own kind at 3.75 um (0.23 to 0.24 LSB,
   span 3.35 to 3.52 LSB), and the present sizing (0.209 LSB).

   The trim testbench now prints the bow (largest step over the mean) and the
   mean step apart. At threshold 7 in the CI run of 8cf7329 the bow is 1.018,
   1.040 and 1.054 at ss_cold, tt and ff_hot and the mean step 0.1875, 0.1946
   and 0.1982 LSB, so the spread from ss to ff is 1.057. The largest step is
   the MSB transition (code 7 to 8, 0.2089 LSB at ff_hot, with 0.1863 LSB
   after it), and the bit-2 transition is next: the binary weights of the
   bank are a few percent heavy at ff, not a bow from one end of the range to
   the other, so unequal units on the two nodes, which cancel such a bow,
   were not tried on this stack (on the saturated stack they left 0.202 LSB).

Inner comparators repeated their last decision at 105 C
   The bias holds the overdrive with about two thirds of the 27 C current at
   105 C. With 48 um tails (32 uA) an inner comparator did not decide within
   the window, and its SR latch kept the previous decision. The inner tails
   are 84 um, with the pairs scaled to keep their current density.

Fingers that shared one mismatch draw
   Every fingered device of comparator_core, trim_bank and bias was written
   as one finger with m=N. The kit scales its mismatch as 1/sqrt(l w mult)
   and mult stayed at 1, so the N fingers took one draw with one finger's
   spread, sqrt(N) times too wide. A tail or bias current error moves every
   built-in threshold in proportion, so the error grew with the threshold.
   The offset testbench took +7 LSB from the extraction of comparator_edge,
   which has a draw per finger, and never measured that sizing on the
   schematic. Comparator 1, the same sizing as the array instances it on the
   schematic, gave a sigma of 0.294, 0.235 and 0.298 LSB at tt, ss_cold and
   ff_hot over the sign-off seeds 1 to 30, and 0.319 LSB over seeds 1 to 90
   at tt (offset testbench at 7926add). Those seeds stay under the 0.35 LSB
   limit, while other draws of 30 reached 0.375 LSB at tt. Every fingered
   device now carries mult equal to m, and a unit test checks each cell and
   deck for it. Comparator 1 then gives 0.148, 0.111 and 0.162 LSB, and its
   own row threshold_sigma_comparator1 holds it at the three corners.

Bias
----

Kit thresholds leave no headroom
   pfet_01v8 has a threshold near 1.0 V and nfet_01v8 at 0.18 um near 0.7 V,
   so a plain mirror stack did not fit at 1.62 V. The mirrors use lvt pfets
   and the output follower is a native device.

Zero-current state
   Without a start-up branch the operating point always settled at zero
   current. A three-device start-up branch pulls the core out and turns off
   once it runs.

Reference in another model bin
   A 1 um reference mirrored 4:1 into the tails drifted 13 to 20% against them
   over temperature. The reference is an exact copy of a 4 um tail section,
   with a cascode holding its drain at 0.2 V.

Overdrive drift with temperature
   Metal alone as the degeneration gave an overdrive of 0.92 at -40 C and 1.06
   at 105 C. A triode lvt gated from vbias now carries 79% of the resistance.
   Core devices near weak inversion followed kT/q (0.94 at -40 C), so they are
   4 um long.

Plain diode output sags
   The switched tail gates of the first cut took about 25 uA on average from
   vbias at 250 MHz, which would pull a plain diode output down by about
   40 mV. A native follower in a loop with the reference drove vbias. With
   static tails the follower went.

Tail current followed the core's own mismatch
   A core in moderate inversion (lvt, L = 1 um) with about 0.1 V of
   degeneration gave a tail-current sigma of 23% over thirty mismatch samples
   at tt, because a core offset of a few mV is a large share of the
   degeneration drop. The core devices are now 3 um x 8 um, deep in strong
   inversion, with 0.17 V of degeneration, and the triode gate is not fed by
   the core. The sigma is 2.7%, about 2% of it from the tail copy itself.

Second operating point through the triode gate
   With the triode gated from vbias, or from a diode on a mirror leg of the
   core, the core current sets the triode resistance that sets the core
   current. An operating point at tt settled near a tenth of the working
   current with the start-up branch half on. The gate stack is now fed from a
   second, PTAT core, so the constant-gm loop has one working point.

Start-up stalled behind the mirror cascodes
   With the cascoded mirror, the start-up branch pulled the mirror gates low,
   but the cascode gate line carried no current in the zero-current state and
   the cascodes stayed off, so only the PTAT share reached the reference (6 uA
   at tt and ss_cold in the startup testbench). A second start-up device on
   the cascode gate line now pulls it down.

Outermost threshold low at -40 C
   A bias that holds the square-law overdrive (tail current in proportion to
   mobility) gave a +7 LSB threshold scale of 0.955 to 0.97 at -40 C. There
   the threshold follows the tail current weakly (about I^0.2 at ss and
   I^0.27 at tt, against I^0.45 at 27 C). The working current density is now
   lower (about 1.04 uA/um of tail at tt), the triode overdrive falls by about
   0.7 mV/K, and 6 uA of the reference is PTAT. The scale lies between 0.98
   and 1.02.

Reference drain too low
   The cascoded diode of the first cut (20 um x 0.25 um lvt) has nearly the
   tail's Vgs, so the tail copy's drain sat at 50 to 70 mV, below its Vdsat of
   75 mV. The cascode is now 120 um x 1 um in weak inversion, which holds the
   drain at 0.13 to 0.14 V at every corner.

Supply reached the thresholds through vcas
   The +7 LSB threshold moves by about -0.065%/mV of vcas. With uncascoded
   4 um mirrors, vcas moved by 15 mV and the tail current by 4% from 1.62 V to
   1.98 V. The core mirror is cascoded and the PTAT mirror is 16 um long, and
   the scale now moves by less than 0.3% over the supply range.

vcas ripple with the array clocking
   Fed with 4 uA through 130 kohm and 3.5 pF of decoupling, vcas rippled
   18 mV peak to peak and sagged 4 mV after the clock started (fifteen
   comparators at tt). It now carries 16 uA through a quarter of the
   resistance with 14 pF: 5 mV peak to peak and a 1 mV sag.

Metal degeneration dropped
   A metal-1 line of 0.8 kohm in series with the triode, 3% of the
   degeneration, moved the current by -1.6% at ss through the resistor corner
   and took 1.4% of it at -40 C. The triode alone now degenerates the core.

Clock generator
---------------

Rising gap too short
   The first eval driver and NAND were too small for the load, which gave a
   12 ps rising gap and 106 ps eval edges. The drivers were enlarged, and two
   small inverters now delay the pre_n feedback, which gives 58 ps edges and a
   107 ps gap at tt.

Falling gap too long
   The same delay on the eval feedback made the falling gap 190 to 300 ps. The
   NOR's series pfets are slow enough alone, so that delay was removed.

Encoder co-simulation
---------------------

Library path
   d_cosim opens its library relative to the working folder, and the deck's
   string parameter does not expand variables. Decks change folder to the
   project for the run and back to their own folder (`$inputdir`) to write
   results.

Silent build failure
   vlnggen exits 0 when Verilator fails, so the make rule removes the old
   library first and checks that a new one exists.

Encoder logic
-------------

Count of ones too slow at the slow corner
   The routed encoder missed setup by 3.2 ns at ss, 1.6 V and -40 C
   (encoder_flow). A flip-flop takes about 0.9 ns from clock to output there,
   and the count of fifteen corrected bits mapped onto a chain of seven full
   adders of about 1.2 ns each. An adder tree still missed by 1.4 ns. The
   encoder now marks the top of the corrected code and encodes its position,
   which gives the same code for every single bubble, and setup holds with
   0.13 ns to spare.

Hold missed with inputs that change at the edge
   With t taken to change right at the reg_clk edge, hold missed by 0.19 ns
   once the inputs also arrived late, because the flow could not add delay
   to them without breaking setup. The comparators precharge and hold their
   SR latches until after the next clk rise, at least 1.7 ns after reg_clk,
   so the constraint now gives the inputs 1.5 ns before they can change.

Testbenches and measurements
----------------------------

Saves dropped with the stop conditions
   The searches pause one transient with `stop when` and resume it. Clearing
   the old stop with `delete all` also cleared every save, so ngspice kept
   every vector (slower, and a device-parameter vector read as a scalar). The
   decks carry a `.save` line and only the stop entries are deleted.

Bias line settles after the clock starts
   In the first cut the switched tail gates drew charge from vbias, which rose
   from 822 mV idle to 833 mV clocked with a time constant near 130 ns, so
   every search warmed up for 100 cycles. With static tails the warm-up is
   adaptive: it runs until vbias moves under 0.1 mV and vcas under 0.3 mV in
   four cycles (8 to 100 cycles), and the linearity testbench reports how far
   both lines move during the search.

Trim search off by 0.74 LSB once
   In one ss_cold sample of the first cut, comparator 2 ended 0.74 LSB below
   its target. A trace of every decision showed a circuit fault, not a search
   fault: that comparator carried 18 fF of fixed capacitance on x_p, and at
   high trim codes its below decisions came too late for the SR latch, which
   kept the previous cycle's output. The search could not tell a held output
   from a decision. That capacitor is gone, and every probe now checks that a
   latch node fell below vdd/2 before the read. A window without a decision
   is counted, and one more than 2 mV from the threshold found is reported as
   undecided_far. A comparator whose code ends at 0 or 15 with its target
   still beyond is reported as untrimmable.

Input stopped moving in long searches
   After about 250 windows in one session ngspice refused the input's PWL
   alter with "too many args", and the session did not treat that as an
   error, so the input stayed put. Only the points from the present time on
   are sent now, and that message raises an error.

Bisection sign
   The first bisection moved the wrong end of the window, so every search
   returned an end of the window. A unit test with a known threshold now
   guards it.

Metastability window from wrong decisions
   model_sndr first timed comparator 15 at 8 mV and 0.5 mV of overdrive. At
   ss_cold and ff_hot the 0.5 mV decision went the wrong way, because the
   search decks' tolerances leave the threshold uncertain by a few tenths of a
   millivolt, and the window came out at 1.2 to 1.7 mV instead of microvolts.
   The overdrives are now 32 mV and 2 mV. The window is an extrapolation of
   the latch's exponential regeneration, and the two pairs of overdrives gave
   time constants of 43 ps and 78 to 94 ps at tt. Two runs at tt gave 0.15 uV
   and 9 uV, so the figure is known only roughly. It stays below 0.003 LSB at
   every corner (135 uV at ff_hot, where the decision at 2 mV lands 0.27 ns
   before reg_clk).

Planted trim fault changed nothing
   The first patch of the model-moving fault crossed two trim bits of
   comparator 8 on the macro's port list as well as on the array instance,
   so the nets were only renamed and model_check still agreed. It now
   crosses them on the instance alone. model_check then stopped with an error,
   because the transistor transition of code 8 lay outside its window, and
   signoff counts a row without a figure as not measured rather than as
   caught. A transition outside its window now gives a lower bound, the
   distance from the model's transition to the window's far end (0.29 LSB at
   ss_cold), and the middle window runs first on a ramp of its own, so that
   the check stops there. Running the other two windows beside it and
   stopping them instead cut the wall time of a run but burned their CPU in
   the fault reruns (1361 s against 553 to 663 s in CI), so the ramps run one
   after the other.

Power testbench on a still input
   The power testbench gave its sine's frequency as 122.98m, which SPICE
   reads as 0.123 Hz, so analog_power was measured with the input held near
   mid-scale. A run of the converter on that deck, read code by code, showed
   the input standing still. The frequency is now 122.98meg.

Schematic runs took the drawn comparator for an extraction
   The testbenches tell the extracted comparator_edge from its schematic by
   an instance of comparator_core at the end of a line. The sign-off command
   joins continuation lines, so with parameters on the instance line the
   schematic looked flat and the kickback testbench probed nodes that did not
   exist. The check now accepts parameters after the subcircuit name, and a
   unit test holds a joined line.

The memory of a step against the path of a sine (open)
   model_sndr measures the kickback memory with the input stepped 100 ps
   wide, 1.2 ns before the edge, after a cycle held at the end of the range.
   An input held below Nyquist cannot step: the fastest it can move between
   two samples is half a cosine from one clock edge to the next, which is
   nearly the path of the 2015/4096 sine between consecutive samples. Along
   that path comparator 15 at tt reads 0.71 LSB high after -0.4 V where the
   step gives 1.66 LSB (array probe outside CI, no mismatch, every trim at
   mid-code: 0.71, 0.39, 0.21 and 0.29 LSB for comparators 15, 14, 13 and
   12, against 1.66, 0.81, 0.41 and 0.29 LSB after the step). On the sine
   itself the array takes the top samples above about 388 mV, which it
   misses when the same sine is held from 1.2 ns before each edge.

   4e624bd measured the memory along that path, and the model then met the
   row: 24.50 dB at tt, 25.80 dB at ss_cold and 23.75 dB at ff_hot (its CI
   run). `make sine` at d6e448a then ran the whole trimmed transistor
   converter and that model on the same coherent sine near Nyquist
   (125 periods in 256 samples, no mismatch): the converter gave 22.36,
   24.79 and 21.89 dB at tt, ss_cold and ff_hot, the model 24.59, 25.96 and
   23.89 dB, and 66, 60 and 93 of the 256 codes differed by one. The row
   met on that model would have been missed on the transistors by 1.1 to
   1.6 dB, so model_sndr measures the memory after the step again (756d7c8)
   and sndr stays open. With the step, the model on the same sine gives
   22.38, 25.45 and 20.97 dB against the converter's 22.36, 24.79 and
   21.89 dB (make sine at 0469974), within 0.66 dB above and 0.92 dB below,
   with 91, 60 and 120 codes differing by one. The step overstates the outer
   comparators' memory by about as much as the sine's path adds to the inner
   ones (below); the totals agree, the codes agree less well.

The sine's path between samples moves the thresholds (open)
   The earlier record that the converter gave codes 12 and 3 at the sine's
   peaks came from the power deck, whose sine starts with the clock while
   the bias lines settle for about 130 ns. Read again at tt, two clock edges
   after each sample as the conversion testbench reads its codes, that deck
   gives 14 and 1 at +397 mV and -394 mV, so the record is withdrawn; how it
   was misread was not traced. The array alone on the first 256 samples of
   the 2015/4096 sine, after 20 warm-up cycles (tt, no mismatch, every trim
   at mid-code, one run outside CI), gives 22.1 dB by a sine fit of its
   codes. make sine (above) compares the trimmed converter with the model on
   one sine; most of the codes that differ lie where the sine crosses a
   threshold at its full slope of about 300 mV/ns. Bisected on the sine's
   own path through the edge (array probe outside CI, same conditions),
   comparators 7 to 10 read 0.31 to 0.44 LSB low on a rising crossing
   and 0.36 to 0.56 LSB high on a falling one, and comparator 12 0.31 and
   0.56 LSB high. Part of this is a delay of 55 to 100 ps from the clock
   edge to the effective sampling instant, which for a common delay only
   shifts the sine's phase; the rest differs from comparator to comparator
   and with the direction of the input. The sine swings through nearly full
   scale between every two samples, so each comparator has just seen the far
   end of the range in precharge, and the model's memory term, a function of
   the previous sample alone, does not hold that. The cause in the circuit
   is the far-input memory above.

   One more attempt at that memory, outside CI: vcas raised from 1.30 V to
   1.41 V (R2 38.8 um long), which lifts the pair's drains and keeps the wide
   device out of triode when it carries the whole tail current. The memory
   after -0.4 V fell to 0.34 LSB on comparator 15 and 0.19 LSB on comparator
   12 (tt, same probe), and the array alone on the sine rose from 22.1 dB
   to 23.8 dB (same 256 samples, sine fit). But kickback_shift at ss_cold rose from
   0.0625 LSB to 0.2375 LSB (kickback testbench, schematic), over the
   0.15 LSB limit, and the built-in thresholds fell by 29 mV (comparator 12)
   to 36 mV (comparator 15) at tt, so every pair would have to be sized
   again. vcas stays at 1.30 V.

   A saturated stack, tried outside CI and not taken (schematic runs, and
   comparator_edge drawn again and extracted). The stack testbench measures
   the rule directly: on the present comparator every pair device and
   cascode of comparators 1, 8 and 15 ends 80 to 330 mV inside triode at
   some point of a far-input cycle. The attempt:

   - lvt cascodes of 8 x 6 um / 0.25 um for the whole tail current, on a
     vcas of 1.37 to 1.42 V over the corners (R2 38.8 um; the PTAT drop then
     nearly cancels the Vbe slope, and the pair's margin cancels the
     thresholds of cascode and pair, so a flat line serves every process);
   - clamps of 4 x 8 um lvt on a second line vclamp, 0.11 to 0.16 V above
     vcas (R2B 9.5 um between the two), so that the clamp level tracks the
     drains;
   - a latch triggered by lvt pfets (2 x 3 um / 0.35 um) whose gates are the
     integrating nodes, with pfet-sourced cross-coupled inverters whose nodes
     are reset low, an equalizer on the pfet sources, and the SR latch as a
     NAND pair behind inverters. An nfet latch on the integrating nodes
     triggered only 40 to 100 mV above the clamp level at ss_cold and did
     not regenerate (latch nodes stuck near 1.3 V);
   - inner tails and pairs at 92/112 of their width, because the pfet latch
     raised the analog power to 4.15 mW at tt (3.67 mW after).

   The stack testbench gave 60, 81 and 94 mV at ss_cold, tt and ff_hot with
   comparator 15 extracted, kickback_shift fell to 0.0125 to 0.0375 LSB with
   the common source moving by under 2 mV, and on the schematic the memory of
   comparators 12 to 15 fell to 0.04 LSB at tt and ss_cold (0.11 LSB at
   ff_hot) and the model's SNDR rose to 25.2, 25.5 and 24.2 dB. With the
   drawn comparator_edge in position 15 a whole sign-off run then gave a
   memory of 0.41 LSB at ff_hot (cause not found) and moved vcas by 6.7 mV
   during a search, against the 5 mV of search_settled_vcas. Four faults
   were found on the way:

   - The integrating nodes gained about 50 fF of cascode, clamp and latch
     capacitance, so the trim span fell from 2.9 to 1.1 to 1.4 LSB. Units of
     0.92 to 1.3 um with a 1.26 um fixed capacitor brought it back on the
     schematic, but the drawn comparator adds 10.6 fF of wire on each
     integrating node, and its span at ff_hot was 2.37 LSB.
   - With the search's 200 ps step limit the new latch decided
     non-monotonically over 0.4 LSB near the +7 LSB threshold at tt and
     ff_hot, at any reltol; 100 ps and 50 ps gave the clean transition of a
     20 ps run. The fault was the simulation, not the circuit.
   - Driven directly from the latch nodes, the NOR pair of the SR latch moved
     the threshold by 4.5 mV with the last decision at ss_cold; behind
     inverters and as a NAND pair, 3 mV.
   - The drawn latch nodes carry 7.7 fF of wire each, 2 fF of it to each
     other, and the 2 mV decision at ss_cold took 2.1 ns: the latch pfets at
     ss_cold, -40 C pass only about 7 uA once both latch nodes sit near
     0.55 V, below the nfets' threshold. Weak precharge pfets (1 um) held the
     integrating nodes 0.3 V nearer the trigger and cut it to 1.45 ns, but
     that drop is R times C of each node, so it cancels part of every trim
     step (span 0.5 to 0.85 LSB) and it raised the memory at ss_cold to
     1.36 LSB. Native nfets (nfet_03v3_nvt, 1 um / 0.5 um) in place of the
     old latch's lvt nfets took 1.34 ns at ss_cold on the schematic (1.60 ns
     with the drawn wiring added as capacitors), but did not decide at
     ff_hot, where their threshold is too low to let the losing latch node
     rise. The precharge level must be set without depending on the node's
     own capacitance, or the latch must start regenerating from the x nodes'
     difference before the clamp.
