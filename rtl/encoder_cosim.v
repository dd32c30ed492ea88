// Encoder behind one input and one output vector, because vlnggen reorders ports.
module encoder_cosim (
    input  wire [16:0] din,     // {rst_n, reg_clk, t[15:1]}
    output wire [3:0]  dout
);

  encoder core (
      .clk  (din[15]),
      .rst_n(din[16]),
      .t    (din[14:0]),
      .dout (dout)
  );

endmodule
