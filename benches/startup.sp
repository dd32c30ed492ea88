bias start-up from the zero-current state
* Every node starts at 0 V with the supply (uic and no .ic), as on a real chip.

Vdd vdda 0 pwl(0 0 10u {vdd})
X1 vdda 0 vbias bias

* FIFTEEN COMPARATOR TAILS, GATES PARKED ON VBIAS
* Tail gate switches and tails as in the comparators, gates held on vbias
.subckt tail vbias eval eval_n vssa vdda cs w_tail=8
XPASS gate eval vbias vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPASSP gate eval_n vbias vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPARK gate eval_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTAIL cs gate vssa vssa sky130_fd_pr__nfet_01v8 w={w_tail} l=0.18 ad={0.29*w_tail} as={0.29*w_tail} pd={2*w_tail+0.58} ps={2*w_tail+0.58}
.ends

Vcs cs 0 0.25
XT1 vbias vdda 0 0 vdda cs tail w_tail=12
XT2 vbias vdda 0 0 vdda cs tail
XT3 vbias vdda 0 0 vdda cs tail
XT4 vbias vdda 0 0 vdda cs tail
XT5 vbias vdda 0 0 vdda cs tail
XT6 vbias vdda 0 0 vdda cs tail
XT7 vbias vdda 0 0 vdda cs tail
XT8 vbias vdda 0 0 vdda cs tail
XT9 vbias vdda 0 0 vdda cs tail
XT10 vbias vdda 0 0 vdda cs tail
XT11 vbias vdda 0 0 vdda cs tail
XT12 vbias vdda 0 0 vdda cs tail
XT13 vbias vdda 0 0 vdda cs tail
XT14 vbias vdda 0 0 vdda cs tail

* MEASURED TAIL
Vmeas csm 0 0.25
XTM vbias vdda 0 0 vdda csm tail

.control
set num_threads=1
save time v(vdda) v(vbias) i(Vmeas) i(Vdd) v(x1.n1) v(x1.n2) v(x1.d)
tran 50n 40u 0 50n uic

* zero-current check at the first time point
let itail = -i(Vmeas)
let start_node_max = max(abs(v(vbias)[0]), abs(v(x1.n1)[0]))
let start_node_max = max(start_node_max, abs(v(x1.n2)[0]))
let start_node_max = max(start_node_max, abs(v(x1.d)[0]))
let start_node_mv = start_node_max * 1000
echo "start_node_mv = $&start_node_mv"

* largest tail current from 1 to 2 us, with vdda still under a fifth of its final value
let early = time le 2u
let early_tail_na = vecmax(abs(itail * early) * (time gt 1u)) * 1e9
echo "early_tail_na = $&early_tail_na"

* final value: mean over the last microsecond
let npts = length(time)
let tend = time[npts - 1]
let last = time ge (tend - 1u)
let final = mean(itail * last) / mean(last)
let outside = abs(itail - final) gt (0.1 * abs(final))
let settle = vecmax(time * outside)

* a bias that never started: below a quarter of the 120 uA working current
let started = final gt 30u
if started
  let settle_us = settle * 1e6
else
  let settle_us = tend * 1e6
end
let final_ua = final * 1e6
let bias_uw = -i(Vdd)[npts - 1] * v(vdda)[npts - 1] * 1e6
echo "settle_us = $&settle_us"
echo "started = $&started"
echo "tail_final_ua = $&final_ua"
echo "bias_power_uw = $&bias_uw"
rusage totalcputime
.endc
.end
