.subckt comparator inp inn eval pre_n vbias trim0 trim1 trim2 trim3 out outb vdda vssa
+ w_inp=6 w_inn=6 l_in=0.5 c_fix_p=1 c_fix_n=1 unit_p=0.42 unit_n=0.42 unit_l=0.38 w_tail=8

* TAIL GATE SWITCH
* The tail has no series switch because its drain sits near 0.15 V at the
* outermost trip point at ss_cold, so its gate is switched instead. An nfet
* alone stalls under body effect at ss_cold, hence the transmission gate.
XEI evalb eval vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; local eval inverter, turns the switch pfet on within 50 ps
XEP evalb eval vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW tail_gate eval vbias vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 3 um left the tail gate 0.5 ns short of vbias at ss_cold
XSWP tail_gate evalb vbias vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD tail_gate evalb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; parks the tail off during precharge

* TAIL AND INPUT PAIR
XT source tail_gate vssa vssa sky130_fd_pr__nfet_01v8 w={w_tail} l=0.18 ad={0.29*w_tail} as={0.29*w_tail} pd={2*w_tail+0.58} ps={2*w_tail+0.58}  ; 15 uA/um, gm/ID near 13 on the nfet_01v8 L=0.18 table, Vdsat under 0.1 V
XIP drain_p inp source vssa sky130_fd_pr__nfet_01v8_lvt w={w_inp} l={l_in} ad={0.29*w_inp} as={0.29*w_inp} pd={2*w_inp+0.58} ps={2*w_inp+0.58}  ; 10 uA/um at mid-scale, gm/ID 10 on the lvt L=0.5 table, area set by A_VT
XIN drain_n inn source vssa sky130_fd_pr__nfet_01v8_lvt w={w_inn} l={l_in} ad={0.29*w_inn} as={0.29*w_inn} pd={2*w_inn+0.58} ps={2*w_inn+0.58}

* CASCODES
* Gates on vdda hold the pair's drains near 1 V while the integrating nodes
* swing, which keeps the latch swing and the trim banks off the inputs.
XCP x_p vdda drain_p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small, its drain junction loads the integrating node
XCN x_n vdda drain_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DRAIN EQUALIZER
* The pair's drains are charged only through the cascodes, so the side that
* fell further in the last decision starts lower. Shorting them in precharge
* removes that memory.
XEQ drain_p pre_n drain_n vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1.1 V nodes, pfet on with 1.1 V of drive

* REGENERATIVE LATCH
* An nfet turns on once its integrating node has fallen by about one Vt.
XLP lat_p lat_n x_p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; lvt, because body effect at a source near 1.2 V would delay the trigger
XLN lat_n lat_p x_n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP lat_p lat_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; holds the losing side high
XQN lat_n lat_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* PRECHARGE
XRXP x_p pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; refills the integrating node within 1 ns
XRXN x_n pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRLP lat_p pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; latch outputs are light
XRLN lat_n pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* FIXED CAPACITANCE RATIO
* The outer thresholds take part of their offset from extra capacitance on
* the narrow device's node (MIM, so it tracks the oxide of the banks).
XFP x_p vssa sky130_fd_pr__cap_mim_m3_1 w={c_fix_p} l=1  ; 2 fF/um2, so 2 fF per um of width
XFN x_n vssa sky130_fd_pr__cap_mim_m3_1 w={c_fix_n} l=1

* TRIM BANKS
* Complementary codes keep the total capacitance of the two nodes constant.
XBI0 trim0_b trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; static bit inverters, minimum size
XBP0 trim0_b trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBI1 trim1_b trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP1 trim1_b trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBI2 trim2_b trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP2 trim2_b trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBI3 trim3_b trim3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP3 trim3_b trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* a higher code adds capacitance on x_p and raises the threshold
XTRP x_p trim0_b trim1_b trim2_b trim3_b vdda trim_bank unit_w={unit_p} unit_l={unit_l}
XTRN x_n trim0 trim1 trim2 trim3 vdda trim_bank unit_w={unit_n} unit_l={unit_l}

* SR LATCH
* Holds the decision through precharge, when both latch sides return high.
XSA1 out lat_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; NAND pair into one buf_1 input, under 70 ps at ss_cold by the inverter table
XSA2 out outb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSA3 out lat_p sa_mid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSA4 sa_mid outb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB1 outb lat_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB2 outb out vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB3 outb lat_n sb_mid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB4 sb_mid out vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ESTIMATED WIRING
CWXP x_p vssa 1f
CWXN x_n vssa 1f
CWLP lat_p vssa 0.5f
CWLN lat_n vssa 0.5f
.ends comparator
