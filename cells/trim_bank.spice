.subckt trim_bank x g0 g1 g2 g3 vdda unit_w=0.42 unit_l=0.35
* A low gate forms the channel and adds the oxide capacitance of its units to
* the integrating node; a high gate leaves overlap and junction only. The lvt
* device keeps its channel down to about 0.9 V at ss_cold, below the decision.

* BINARY UNITS
* mult equal to m gives every unit its own mismatch draw, as each is drawn
XC0 x g0 x vdda sky130_fd_pr__pfet_01v8_lvt w={unit_w} l={unit_l} m=1 ad={0.145*unit_w} as={0.145*unit_w} pd={unit_w+0.29} ps={unit_w+0.29}  ; one unit sets the step
XC1 x g1 x vdda sky130_fd_pr__pfet_01v8_lvt w={unit_w} l={unit_l} m=2 mult=2 ad={0.145*unit_w} as={0.145*unit_w} pd={unit_w+0.29} ps={unit_w+0.29}  ; copies of the unit keep the ratio
XC2 x g2 x vdda sky130_fd_pr__pfet_01v8_lvt w={unit_w} l={unit_l} m=4 mult=4 ad={0.145*unit_w} as={0.145*unit_w} pd={unit_w+0.29} ps={unit_w+0.29}
XC3 x g3 x vdda sky130_fd_pr__pfet_01v8_lvt w={unit_w} l={unit_l} m=8 mult=8 ad={0.145*unit_w} as={0.145*unit_w} pd={unit_w+0.29} ps={unit_w+0.29}
.ends trim_bank
