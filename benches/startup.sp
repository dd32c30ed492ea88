bias start-up from the zero-current state
* Every node starts at 0 V with the supply (uic and no .ic), as on a real chip.

Vdd vdda 0 pwl(0 0 10u {vdd})
X1 vdda 0 vbias vcas bias

* FIFTEEN COMPARATOR TAILS
* Static tails on vbias, drains at a typical common source, which ramps with the supply.
* One of the 112 um tails is measured.
Vcs cs 0 pwl(0 0 10u 0.2)
XT1 cs vbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=336 mult=336 ad=0.58 as=0.58 pd=4.29 ps=4.29 ; twelve of the thirteen 112 um tails
XTE cs vbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=48 mult=48 ad=0.58 as=0.58 pd=4.29 ps=4.29 ; the two 96 um tails of the outermost comparators
Vmeas csm 0 pwl(0 0 10u 0.2)
XTM csm vbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=28 mult=28 ad=0.58 as=0.58 pd=4.29 ps=4.29 ; the thirteenth, measured

* SIXTY GATES ON VCAS
* Thirty cascodes with their channels formed, and thirty clamps held off by a high source.
Vch ch 0 pwl(0 0 10u 0.8)
XCAS ch vcas ch 0 sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.189 as=0.283 pd=1.59 ps=2.24 m=120 mult=120 ; four 1.3 um fingers each
XCLAMP vdda vcas vdda 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30 mult=30

.control
set num_threads=1
save time v(vdda) v(vbias) v(vcas) i(Vmeas) i(Vdd) v(x1.n1) v(x1.pd) v(x1.g2) v(x1.pd2)
tran 50n 40u 0 50n uic

* zero-current check at the first time point
let itail = -i(Vmeas)
let start_node_max = max(abs(v(vbias)[0]), abs(v(x1.n1)[0]))
let start_node_max = max(start_node_max, abs(v(x1.g2)[0]))
let start_node_max = max(start_node_max, abs(v(vcas)[0]))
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

* a bias that never started: below a quarter of the 50 uA working current
let started = final gt 12.5u
if started
  let settle_us = settle * 1e6
else
  let settle_us = tend * 1e6
end
let final_ua = final * 1e6
let vcas_mv = mean(v(vcas) * last) / mean(last) * 1000
let bias_uw = -i(Vdd)[npts - 1] * v(vdda)[npts - 1] * 1e6
echo "settle_us = $&settle_us"
echo "started = $&started"
echo "tail_final_ua = $&final_ua"
echo "vcas_final_mv = $&vcas_mv"
echo "bias_power_uw = $&bias_uw"
rusage totalcputime
.endc
.end
