conversion: whole converter on a ramp one LSB beyond full scale
* The ramp passes -0.45 V at the first sampling instant (clk rise + 1 ns of
* the fourth cycle) and rises 12.5 mV (0.25 LSB) a cycle for 72 cycles.

.include $ROOT/netlists/flash.spice
.include $ROOT/netlists/kumlet.spice
.include $ROOT/netlists/kumlet_midcode.spice

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* CLOCK THROUGH 50 OHM
Vclk clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)
Rclk clk_src clk 50

* RAMP THROUGH 100 OHM PER SIDE
.param t_first = 15n
.param t_last = {t_first + 72*4n}
Vinp inp_src 0 pwl(0 0.675 {t_first} 0.675 {t_last} 1.125 {t_last + 20n} 1.125)
Vinn inn_src 0 pwl(0 1.125 {t_first} 1.125 {t_last} 0.675 {t_last + 20n} 0.675)
Rinp inp_src vinp 100
Rinn inn_src vinn 100

* RESET RELEASED IN THE SECOND CYCLE
Vrst rst_n 0 pwl(0 0 7n 0 7.1n {vddd})

XADC vinp vinn clk rst_n dout0 dout1 dout2 dout3 vdda 0 vddd 0 kumlet_midcode

* OUTPUT PINS
Cd0 dout0 0 5f
Cd1 dout1 0 5f
Cd2 dout2 0 5f
Cd3 dout3 0 5f

* The search decks' settings: KLU, reltol 2e-3, trtol 14 and 200 ps steps took a third off
* the CPU time, left every code of the ramp at tt as it was and moved the analog power
* by 0.05% (KLU alone and 100 ps steps gave 3.794 mW).
.option klu reltol=2e-3 trtol=14

.control
set num_threads=1
save clk inp_src inn_src dout0 dout1 dout2 dout3 vddd

* d_cosim opens its library relative to the project when the run starts
setcs project = "$ROOT"
cd $project
tran 200p 320n 0 200p
cd $inputdir

let vin = v(inp_src) - v(inn_src)
wrdata conversion.txt clk vin dout0 dout1 dout2 dout3 vddd
rusage totalcputime
.endc
.end
