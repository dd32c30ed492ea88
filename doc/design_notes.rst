Design notes
============

Each entry is a failure met while the first cut of Kumlet was built, with its
cause and the fix. Figures come from ngspice runs of the schematic, named with
the testbench and corner that made them.

Comparator
----------

Slow integration with a 60 uA tail
   With 60 uA of tail current and regular-Vt latch nfets, a 2 mV overdrive
   took about 2 ns from eval at tt and gave no decision inside the window at
   ss_cold. The latch nfets have their sources on the integrating nodes, near
   1.2 V, so body effect raised their threshold to about 0.8 V and the nodes
   had to fall that far before regeneration. We moved the latch nfets to
   nfet_01v8_lvt and doubled the tail current density to 15 uA/um (120 uA in
   an 8 um tail).

Tail gate switch stalled at ss_cold
   A single nfet passing vbias (about 0.85 V at ss_cold) had only 0.8 V of
   gate drive less a body-affected threshold, so the tail gate crept up over
   the whole window and the comparator never decided. A transmission gate
   (lvt nfet and pfet) fixed it, and 1 um and 3 um gates still left the tail
   0.5 ns short of vbias. The switch is 6 um on each side.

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
   comparator with the real bias and clock_gen, to (N x 50 + 3) mV at
   mid-code.

Trim span too large
   PMOS units of 0.84 um x 0.5 um gave a 4.4 LSB span. The unit length is now
   set per sizing for a span near 2.85 LSB. A span well above 2.8 LSB forces
   steps above 0.2 LSB, because the step shape (largest over mean) is 1.01 to
   1.1 here.

History in the pair's drains
   The input pair's drains are charged only through the cascodes during
   precharge, so the side that fell further in the last decision started the
   next one lower. A pfet between the two drains, on during precharge, now
   equalizes them.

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
   The tail gates take about 25 uA on average from vbias at 250 MHz, which
   would pull a plain diode output down by about 40 mV. A native follower in a
   loop with the reference drives vbias.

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

Testbenches and measurements
----------------------------

Saves dropped with the stop conditions
   The searches pause one transient with `stop when` and resume it. Clearing
   the old stop with `delete all` also cleared every save, so ngspice kept
   every vector (slower, and a device-parameter vector read as a scalar). The
   decks carry a `.save` line and only the stop entries are deleted.

Bias line settles after the clock starts
   From a DC operating point the bias line sits at 822 mV with the tails
   parked, and it rises to 833 mV once the array clocks, with a time constant
   near 130 ns at tt. The first searches started 20 ns after the clock and
   found the +7 LSB threshold several mV away from a later one, so a 2 mV
   decision test failed at tt. Every search now warms up for 100 cycles
   (400 ns) in the same transient, and the linearity testbench reports how
   far the line moves during the search (at most 1.35 mV).

Trim search off by 0.74 LSB once
   In the first ss sample, comparator 2 (a swapped sizing with a large fixed
   capacitor) was trimmed to a code that left it 0.74 LSB from its target at
   27 C. Its cause is not found yet; the case is kept open under dnl.

Bisection sign
   The first bisection moved the wrong end of the window, so every search
   returned an end of the window. A unit test with a known threshold now
   guards it.
