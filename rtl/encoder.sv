// Registered thermometer-to-binary encoder with majority-of-three bubble correction.
module encoder (
    input  logic        clk,    // reg_clk
    input  logic        rst_n,
    input  logic [15:1] t,
    output logic [3:0]  dout
);

  logic [15:1] sampled;
  logic [16:0] padded;
  logic [16:0] corrected;
  logic [15:0] top;         // one-hot: the highest code whose bit is still set
  logic [3:0]  code;

  // INPUT REGISTER
  // Reset is asserted asynchronously so that dout clears while reg_clk is still stopped.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sampled <= '0;
    else        sampled <= t;
  end

  // BUBBLE CORRECTION
  assign padded = {1'b0, sampled, 1'b1};

  always_comb begin
    corrected[0]  = 1'b1;
    corrected[16] = 1'b0;
    for (int k = 1; k <= 15; k++) begin
      corrected[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1])
                   | (padded[k-1] & padded[k+1]);
    end
  end

  // TOP OF THE CODE
  // The position of the top is encoded rather than the count of ones, because the count
  // took more than 7 ns at the slow corner (ss, 1.6 V, -40 C). The vote leaves a clean
  // thermometer code for every single bubble, and then both give the same code.
  always_comb begin
    for (int k = 0; k <= 15; k++) top[k] = corrected[k] & ~corrected[k+1];
  end

  always_comb begin
    code = '0;
    for (int k = 1; k <= 15; k++) begin
      if (top[k]) code = code | 4'(k);
    end
  end

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dout <= '0;
    else        dout <= code;
  end

endmodule
