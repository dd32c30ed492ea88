// Registered thermometer-to-binary encoder with majority-of-three bubble correction.
module encoder (
    input  logic        clk,    // reg_clk
    input  logic        rst_n,
    input  logic [15:1] t,
    output logic [3:0]  dout
);

  logic [15:1] sampled;
  logic [16:0] padded;
  logic [15:1] corrected;
  logic [3:0]  count;

  // INPUT REGISTER
  // Reset is asserted asynchronously so that dout clears while reg_clk is still stopped.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sampled <= '0;
    else        sampled <= t;
  end

  // BUBBLE CORRECTION
  assign padded = {1'b0, sampled, 1'b1};

  always_comb begin
    for (int k = 1; k <= 15; k++) begin
      corrected[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1])
                   | (padded[k-1] & padded[k+1]);
    end
  end

  // COUNT OF ONES
  // The count rather than the top one's position, so a leftover bubble costs one code, not many.
  always_comb begin
    count = '0;
    for (int k = 1; k <= 15; k++) begin
      count = count + 4'(corrected[k]);
    end
  end

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dout <= '0;
    else        dout <= count;
  end

endmodule
