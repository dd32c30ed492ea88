* The macro with every trim code at mid-code (1000), for untrimmed runs
.subckt kumlet_midcode vinp vinn clk rst_n dout0 dout1 dout2 dout3 vdda vssa vddd vssd
XADC vinp vinn clk rst_n
+ vssa vssa vssa vdda vssa vssa vssa vdda vssa vssa vssa vdda vssa vssa vssa vdda
+ vssa vssa vssa vdda vssa vssa vssa vdda vssa vssa vssa vdda vssa vssa vssa vdda
+ vssa vssa vssa vdda vssa vssa vssa vdda vssa vssa vssa vdda vssa vssa vssa vdda
+ vssa vssa vssa vdda vssa vssa vssa vdda vssa vssa vssa vdda
+ dout0 dout1 dout2 dout3 vdda vssa vddd vssd kumlet
.ends kumlet_midcode
