.subckt comparator_core inp inn pre_n vbias vcas trim0 trim1 trim2 trim3 out outb x_p x_n lat_p lat_n vdda vssa
+ w_inp=4 w_inn=4 nf_p=1 nf_n=1 l_in=1 w_tail=112 w_fix=0.42 unit_p=0.42 unit_n=0.42 unit_l=0.35

* TAIL AND INPUT PAIR
* The tail gate sits on vbias and is never switched, so the pair conducts through both
* phases and its common source does not move when the clock does.
* Every fingered device here carries mult equal to m. The kit scales mismatch by
* 1/sqrt(l w mult), and without mult the m fingers share one draw at one finger's spread.
XT source vbias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={w_tail/4} mult={w_tail/4} ad=0.58 as=0.58 pd=4.29 ps=4.29  ; 4 um fingers as in the bias's copy, about 1.04 uA/um at tt, Vdsat near 60 mV at ss_cold
XIP drain_p inp source vssa sky130_fd_pr__nfet_01v8_lvt w={w_inp/nf_p} l={l_in} m={nf_p} mult={nf_p} ad={0.29*w_inp/nf_p} as={0.29*w_inp/nf_p} pd={2*w_inp/nf_p+0.58} ps={2*w_inp/nf_p+0.58}  ; L = 1 um for A_VT, the narrow side sets the sigma
XIN drain_n inn source vssa sky130_fd_pr__nfet_01v8_lvt w={w_inn/nf_n} l={l_in} m={nf_n} mult={nf_n} ad={0.29*w_inn/nf_n} as={0.29*w_inn/nf_n} pd={2*w_inn/nf_n+0.58} ps={2*w_inn/nf_n+0.58}  ; fingers as drawn: the models are binned by finger width, and nf picks the bin of the whole width

* CASCODES
* Static gates hold the pair's drains near vcas - Vgs in both phases, so the swing of the
* integrating nodes falls across these devices. They are sized for half the tail current:
* with the input far from the threshold one side carries all of it, its cascode's source
* sinks and the pair's drains take about a cycle to recover (memory_far_lsb of the kickback
* testbench). Cascodes for the whole current (10.4/1 and 10.4/0.5) removed most of that
* memory but moved the 1 kohm threshold of the +7 LSB comparator by 0.24 to 0.36 LSB.
XCP x_p vcas drain_p vssa sky130_fd_pr__nfet_01v8 w=1.3 l=1 m=4 mult=4 ad=0.189 as=0.283 pd=1.59 ps=2.24  ; 5.2/1 for half the tail current; long, so the drain follows x little; four fingers, x_p on the two inner diffusions
XCN x_n vcas drain_n vssa sky130_fd_pr__nfet_01v8 w=1.3 l=1 m=4 mult=4 ad=0.189 as=0.283 pd=1.59 ps=2.24

* CLAMPS
* Once an integrating node has fallen past the decision, these lvt followers carry the
* pair's current, so near the trip point the cascode stays saturated and the drains and
* source stay put to the end of the cycle. Their lower threshold puts the clamp about 0.2 V
* above the drain. With the input far from the threshold one side carries the whole tail
* current, and the clamp no longer holds that side's cascode in saturation (see CASCODES).
XKP vdda vcas x_p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; off until x_p is within one lvt Vgs of vcas
XKN vdda vcas x_n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
* The integrating nodes carry the pair's current in precharge too, about 100 mV below vdda.
XRXP x_p pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.145 as=0.218 pd=1.29 ps=1.72  ; 4 um carries up to 65 uA at ss_cold, scaled with the tail (at 3 um for 50 uA the node started 17 mV apart after opposite decisions); four short fingers
XRXN x_n pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.145 as=0.218 pd=1.29 ps=1.72
XRLP lat_p pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; latch outputs are light
XRLN lat_n pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* REGENERATIVE LATCH
* An nfet turns on once its integrating node has fallen by about one Vt below the latch node.
XLP lat_p lat_n x_p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; lvt, because body effect at a source near 1.2 V would delay the trigger
XLN lat_n lat_p x_n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; wider loads the integrating node and was slower
XQP lat_p lat_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; holds the losing side high
XQN lat_n lat_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* FIXED CAPACITANCE
* Same device as the trim units, so the trim step is a ratio of like capacitors.
XFP x_p vssa x_p vdda sky130_fd_pr__pfet_01v8_lvt w={w_fix/3} l=0.35 m=3 mult=3 ad={0.145*w_fix/3} as={0.145*w_fix/3} pd={w_fix/3+0.29} ps={w_fix/3+0.29}  ; three fingers, channel held by a grounded gate
XFN x_n vssa x_n vdda sky130_fd_pr__pfet_01v8_lvt w={w_fix/3} l=0.35 m=3 mult=3 ad={0.145*w_fix/3} as={0.145*w_fix/3} pd={w_fix/3+0.29} ps={w_fix/3+0.29}

* TRIM BANKS
* Complementary codes keep the total capacitance of the two nodes constant. Every bank gate
* is driven by an inverter, so both banks see the same driver. The falling node pulls each
* gate line through its unit capacitors, so a driver that is weak for its bit bounces the gate
* and shrinks that bit. The drivers are weighted like the bits, which makes that loss the same
* fraction for every bit and keeps the steps even.
XBN0 trim0_b trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; one unit, minimum size
XBP0 trim0_b trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN1 trim1_b trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; two units
XBP1 trim1_b trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBN2 trim2_b trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; four units
XBP2 trim2_b trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBN3 trim3_b trim3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; eight units
XBP3 trim3_b trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN0 trim0_d trim0_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; second inverter, same weights
XDP0 trim0_d trim0_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN1 trim1_d trim1_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDP1 trim1_d trim1_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN2 trim2_d trim2_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDP2 trim2_d trim2_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN3 trim3_d trim3_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDP3 trim3_d trim3_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
* a higher code adds capacitance on x_p and raises the threshold
XTRP x_p trim0_b trim1_b trim2_b trim3_b vdda trim_bank unit_w={unit_p} unit_l={unit_l}
XTRN x_n trim0_d trim1_d trim2_d trim3_d vdda trim_bank unit_w={unit_n} unit_l={unit_l}

* SR LATCH
* Inverters keep the NOR pair's state off the latch nodes. Driven directly, the latch nodes
* took a clock kick that followed the last decision by about 7 mV.
XIA sp lat_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIAP sp lat_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 m=2 mult=2 ad=0.244 as=0.487 pd=1.97 ps=3.94  ; lvt and wide: the latch node only falls to the clamp, about 0.7 V at ss_cold
XIB sn lat_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIBP sn lat_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 m=2 mult=2 ad=0.244 as=0.487 pd=1.97 ps=3.94
XSA1 sa_mid sn vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; NOR pair into one buf_1 input and 5 fF of wire, 0.3 ns faster at ss_cold than at half this size
XSA2 out outb sa_mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSA3 out sn vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSA4 out outb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB1 sb_mid sp vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSB2 outb out sb_mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSB3 outb sp vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB4 outb out vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends comparator_core
