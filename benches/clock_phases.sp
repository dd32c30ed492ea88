* clock_gen phase bench

* COMPARATOR CLOCK LOAD
* Drains and sources of the load devices sit on a supply of their own, so that vdda
* carries the clock_gen and the gate charge of its loads only.
.subckt comparator_clock_load pre_n vload vss
Xpre1 vload pre_n vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.145 as=0.218 pd=1.29 ps=1.72 ; integrating-node precharge, four fingers as drawn
Xpre2 vload pre_n vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.145 as=0.218 pd=1.29 ps=1.72
Xpre3 vload pre_n vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpre4 vload pre_n vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw_pre_n pre_n vss 5f ; estimated wiring
.ends comparator_clock_load

* SUPPLIES AND CLOCK
Vdda vdda 0 {vdd}
Vload vload 0 {vdd}
Vddd vddd 0 {vddd}
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
Rclk clk_source clk 50

* DEVICE UNDER TEST
Xclock clk pre_n reg_clk vdda 0 clock_gen

* LOADS
X1 pre_n vload 0 comparator_clock_load
X2 pre_n vload 0 comparator_clock_load
X3 pre_n vload 0 comparator_clock_load
X4 pre_n vload 0 comparator_clock_load
X5 pre_n vload 0 comparator_clock_load
X6 pre_n vload 0 comparator_clock_load
X7 pre_n vload 0 comparator_clock_load
X8 pre_n vload 0 comparator_clock_load
X9 pre_n vload 0 comparator_clock_load
X10 pre_n vload 0 comparator_clock_load
X11 pre_n vload 0 comparator_clock_load
X12 pre_n vload 0 comparator_clock_load
X13 pre_n vload 0 comparator_clock_load
X14 pre_n vload 0 comparator_clock_load
X15 pre_n vload 0 comparator_clock_load
Xencoder_clock reg_clk 0 0 vddd vddd reg_clk_buffered sky130_fd_sc_hd__clkbuf_4
Cw_reg_clk reg_clk 0 20f ; estimated wiring
Cw_reg_clk_buffered reg_clk_buffered 0 10f ; estimated register clock tree

.control
set num_threads=1
save clk_source xclock.eval pre_n reg_clk vdda vdda#branch

* Clock low at the operating point, so the run starts in precharge. The third cycle is measured.
tran 1p 13.8n 0 5p

let vdd_run = v(vdda)[0]
let low = 0.1*vdd_run
let mid = 0.5*vdd_run
let high = 0.9*vdd_run

* MEASURES
* Each is preset to a sentinel, because a failed measure keeps the value it had.
* The meas echo is discarded, so the log holds the bench figures only.
let clk_rise = -1
let clk_fall = -1
let pre_rise = -1
let pre_fall = -1
let reg_rise = -1
let eval_fall = -1
let eval_low = -1
let pre_low = -1
let pre_10_90 = -1
let pre_90_10 = -1
let supply_current = 1
meas tran clk_rise when v(clk_source)=$&mid rise=3 > /dev/null
meas tran clk_fall when v(clk_source)=$&mid fall=3 > /dev/null
meas tran pre_rise when v(pre_n)=$&mid rise=3 > /dev/null
meas tran pre_fall when v(pre_n)=$&mid fall=3 > /dev/null
meas tran reg_rise when v(reg_clk)=$&mid rise=3 > /dev/null
meas tran eval_fall when v(xclock.eval)=$&mid fall=3 > /dev/null
meas tran eval_low when v(xclock.eval)=$&low fall=3 > /dev/null
meas tran pre_low when v(pre_n)=$&high fall=3 > /dev/null
meas tran pre_10_90 trig v(pre_n) val=$&low rise=3 targ v(pre_n) val=$&high rise=3 > /dev/null
meas tran pre_90_10 trig v(pre_n) val=$&high fall=3 targ v(pre_n) val=$&low fall=3 > /dev/null
let power_end = clk_rise + 4e-9
meas tran supply_current avg i(vdda) from=$&clk_rise to=$&power_end > /dev/null

let failed = 0
if clk_rise < 0 or clk_fall < 0 or pre_rise < 0 or pre_fall < 0 or reg_rise < 0 or eval_fall < 0
  let failed = 1
end
if eval_low < 0 or pre_low < 0 or pre_10_90 < 0 or pre_90_10 < 0
  let failed = 1
end
if supply_current > 0
  let failed = 1
end

* FIGURES
* pre_rise_ns is the start of integration; capture_gap_ps is how long the register edge
* follows the start of precharge, and must stay positive.
if failed = 0
  let pre_rise_ns = (pre_rise - clk_rise)*1e9
  let pre_fall_ns = (pre_fall - clk_fall)*1e9
  let reg_rise_ns = (reg_rise - clk_fall)*1e9
  let gap_fall_ps = (pre_low - eval_low)*1e12
  let capture_gap_ps = (reg_rise - pre_fall)*1e12
  let pre_slope_ps = max(pre_10_90, pre_90_10)*1e12
  let power_mw = -supply_current*vdd_run*1e3
  echo "pre_rise_ns = $&pre_rise_ns"
  echo "pre_fall_ns = $&pre_fall_ns"
  echo "reg_rise_ns = $&reg_rise_ns"
  echo "gap_fall_ps = $&gap_fall_ps"
  echo "capture_gap_ps = $&capture_gap_ps"
  echo "pre_slope_ps = $&pre_slope_ps"
  echo "power_mw = $&power_mw"
else
  echo "clock_phases: a measure failed, no figures printed"
end
.endc

.end
