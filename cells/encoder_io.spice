.subckt encoder_io t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 reg_clk rst_n d0 d1 d2 d3 vddd vssd

* INPUT BUFFERS
* Each comparator latch, reg_clk and rst_n drives a kit buffer as its real gate load ahead of its bridge.
Xbuf1 t1 vssd vssd vddd vddd t1_buf sky130_fd_sc_hd__buf_1
Xbuf2 t2 vssd vssd vddd vddd t2_buf sky130_fd_sc_hd__buf_1
Xbuf3 t3 vssd vssd vddd vddd t3_buf sky130_fd_sc_hd__buf_1
Xbuf4 t4 vssd vssd vddd vddd t4_buf sky130_fd_sc_hd__buf_1
Xbuf5 t5 vssd vssd vddd vddd t5_buf sky130_fd_sc_hd__buf_1
Xbuf6 t6 vssd vssd vddd vddd t6_buf sky130_fd_sc_hd__buf_1
Xbuf7 t7 vssd vssd vddd vddd t7_buf sky130_fd_sc_hd__buf_1
Xbuf8 t8 vssd vssd vddd vddd t8_buf sky130_fd_sc_hd__buf_1
Xbuf9 t9 vssd vssd vddd vddd t9_buf sky130_fd_sc_hd__buf_1
Xbuf10 t10 vssd vssd vddd vddd t10_buf sky130_fd_sc_hd__buf_1
Xbuf11 t11 vssd vssd vddd vddd t11_buf sky130_fd_sc_hd__buf_1
Xbuf12 t12 vssd vssd vddd vddd t12_buf sky130_fd_sc_hd__buf_1
Xbuf13 t13 vssd vssd vddd vddd t13_buf sky130_fd_sc_hd__buf_1
Xbuf14 t14 vssd vssd vddd vddd t14_buf sky130_fd_sc_hd__buf_1
Xbuf15 t15 vssd vssd vddd vddd t15_buf sky130_fd_sc_hd__buf_1
Xbuf_clk reg_clk vssd vssd vddd vddd reg_clk_buf sky130_fd_sc_hd__buf_1
Xbuf_rst rst_n vssd vssd vddd vddd rst_n_buf sky130_fd_sc_hd__buf_1

* FLOP INPUTS AND LOCAL WIRING (ESTIMATED)
Ct1 t1_buf vssd 2f
Ct2 t2_buf vssd 2f
Ct3 t3_buf vssd 2f
Ct4 t4_buf vssd 2f
Ct5 t5_buf vssd 2f
Ct6 t6_buf vssd 2f
Ct7 t7_buf vssd 2f
Ct8 t8_buf vssd 2f
Ct9 t9_buf vssd 2f
Ct10 t10_buf vssd 2f
Ct11 t11_buf vssd 2f
Ct12 t12_buf vssd 2f
Ct13 t13_buf vssd 2f
Ct14 t14_buf vssd 2f
Ct15 t15_buf vssd 2f
Cclk reg_clk_buf vssd 8f  $ nineteen clock pins
Crst rst_n_buf vssd 8f  $ nineteen reset pins

* BRIDGE DELAYS
* Every bridge and the d_cosim output get tens of picoseconds instead of the 1 ns default, because
* the kit buffers already give the real edges, and three default delays would take 3 ns of a 4 ns cycle.
* All inputs share one delay, so reg_clk and t keep the order in which the transistors produced them.

* INPUT BRIDGES
Abridge_in [t1_buf t2_buf t3_buf t4_buf t5_buf t6_buf t7_buf t8_buf t9_buf t10_buf t11_buf t12_buf t13_buf t14_buf t15_buf reg_clk_buf rst_n_buf]
+ [t1_dig t2_dig t3_dig t4_dig t5_dig t6_dig t7_dig t8_dig t9_dig t10_dig t11_dig t12_dig t13_dig t14_dig t15_dig reg_clk_dig rst_n_dig] encoder_in
.model encoder_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* ENCODER
* The library path is relative to the project root, so decks run their analysis from there.
* d_cosim maps node lists most significant bit first, so din = {rst_n, reg_clk, t[15:1]} and dout = {d3, d2, d1, d0}.
Acore [rst_n_dig reg_clk_dig t15_dig t14_dig t13_dig t12_dig t11_dig t10_dig t9_dig t8_dig t7_dig t6_dig t5_dig t4_dig t3_dig t2_dig t1_dig]
+ [d3_dig d2_dig d1_dig d0_dig] encoder_core
.model encoder_core d_cosim simulation="build/cosim/encoder_cosim.so" delay=50p

* OUTPUT BRIDGES
Abridge_out [d0_dig d1_dig d2_dig d3_dig] [d0_core d1_core d2_core d3_core] encoder_out
.model encoder_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=20p t_fall=20p

* OUTPUT DRIVERS
* The bridge only drives a gate, so the dout pins see kit transistors.
Xdrv0 d0_core vssd vssd vddd vddd d0 sky130_fd_sc_hd__buf_2
Xdrv1 d1_core vssd vssd vddd vddd d1 sky130_fd_sc_hd__buf_2
Xdrv2 d2_core vssd vssd vddd vddd d2 sky130_fd_sc_hd__buf_2
Xdrv3 d3_core vssd vssd vddd vddd d3 sky130_fd_sc_hd__buf_2
.ends
