// Real-number model of the converter's comparators, ahead of the project's encoder.
module kumlet_model (
    input  logic        clk,     // sampling edge at the rise
    input  logic        rst_n,   // encoder reset
    input  real         vin,     // differential input, V
    output logic [15:1] t,       // comparator decisions, held like the SR latches
    output logic [3:0]  dout
);

  // PARAMETERS
  // kumlet/model.py checks the block runs' figures and writes them here, in volts: FULL_SCALE,
  // WINDOW (metastable overdrive), SEED, and per comparator threshold[k] after trim and
  // memory_low[k], memory_high[k], its shift after a cycle at either end of the range.
  `include "kumlet_model_parameters.svh"

  bit [31:0] draw_state;    // metastable decisions

  real previous_vin;
  bit  previous_valid;    // no memory on the first sample after reset

  initial begin
    draw_state = SEED;
    previous_vin = 0.0;
    previous_valid = 1'b0;
  end

  // KICKBACK MEMORY
  // Linear in the previous input on each side of the threshold, from nothing at the
  // threshold to the shift measured after a cycle at that end of the range
  function automatic real memory(int k, real previous);
    if (previous < threshold[k])
      return memory_low[k] * (threshold[k] - previous) / (threshold[k] + FULL_SCALE);
    else
      return memory_high[k] * (previous - threshold[k]) / (FULL_SCALE - threshold[k]);
  endfunction

  function automatic real distance(real a, real b);
    return a > b ? a - b : b - a;
  endfunction

  // METASTABLE DRAW
  // Our own generator rather than $random, so that a seed gives the same codes in every simulator
  function automatic bit draw();
    draw_state = draw_state * 32'd1664525 + 32'd1013904223;
    return draw_state[31];
  endfunction

  // COMPARATORS
  // The comparators have no reset and sample at every rising clk
  always @(posedge clk) begin
    real effective;
    for (int k = 1; k <= 15; k++) begin
      effective = threshold[k] + (previous_valid ? memory(k, previous_vin) : 0.0);
      if (distance(vin, effective) < WINDOW) t[k] <= draw();
      else                                   t[k] <= vin > effective;
    end
    previous_vin <= vin;
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) previous_valid <= 1'b0;
    else        previous_valid <= 1'b1;
  end

  // ENCODER
  // reg_clk rises at the start of precharge, which the model puts at the clk fall
  logic reg_clk;

  assign reg_clk = ~clk;

  encoder encoder (
      .clk  (reg_clk),
      .rst_n(rst_n),
      .t    (t),
      .dout (dout)
  );

endmodule
