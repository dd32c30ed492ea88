power: analog supply of the whole converter on a full-scale sine

.include $ROOT/netlists/flash.spice
.include $ROOT/netlists/kumlet.spice
.include $ROOT/netlists/kumlet_midcode.spice

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* CLOCK THROUGH 50 OHM
Vclk clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)
Rclk clk_src clk 50

* FULL-SCALE SINE AT 2015/4096 OF THE CLOCK, 100 OHM PER SIDE
* The frequency needs the meg suffix: written with m it was 0.123 Hz, a still input.
Vinp inp_src 0 sin(0.9 0.2 122.98meg 0)
Vinn inn_src 0 sin(0.9 -0.2 122.98meg 0)
Rinp inp_src vinp 100
Rinn inn_src vinn 100

Vrst rst_n 0 pwl(0 0 7n 0 7.1n {vddd})

XADC vinp vinn clk rst_n dout0 dout1 dout2 dout3 vdda 0 vddd 0 kumlet_midcode

Cd0 dout0 0 5f
Cd1 dout1 0 5f
Cd2 dout2 0 5f
Cd3 dout3 0 5f

* The search decks' settings: KLU, reltol 2e-3, trtol 14 and 200 ps steps took a third off
* the CPU time, left every code of the ramp at tt as it was and moved the analog power
* by 0.05% (KLU alone and 100 ps steps gave 3.794 mW).
.option klu reltol=2e-3 trtol=14

.control
save vdda vddd i(vdda) i(vddd)
setcs project = "$ROOT"
cd $project
tran 200p 102n 0 200p
cd $inputdir

* twenty-five cycles after the first, from clk edge to clk edge
let analog_p = -i(vdda) * v(vdda)
let digital_p = -i(vddd) * v(vddd)
meas tran analog_w avg analog_p from=2n to=102n
meas tran digital_w avg digital_p from=2n to=102n
let analog_mw = analog_w * 1e3
let digital_mw = digital_w * 1e3
echo "digital_mw = $&digital_mw"
echo "analog_mw = $&analog_mw"
rusage totalcputime
.endc
.end
