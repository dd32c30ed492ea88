// Reset testbench of the encoder, counting cycles with an unknown output bit from the assertion of reset.
`timescale 1ns / 1ps

module encoder_reset;

  localparam real PERIOD = 4.0;
  localparam int RESET_CYCLES = 4;
  localparam int CYCLES = 256;

  logic        clk;
  logic        rst_n;
  logic [15:1] t;
  logic [3:0]  dout;

  int unknown_outputs;
  int cycles_checked;

  encoder dut (
      .clk  (clk),
      .rst_n(rst_n),
      .t    (t),
      .dout (dout)
  );

  // Random thermometer codes with the odd bubble, which the comparators can give
  function automatic logic [15:1] random_code();
    logic [15:1] code;
    int level;
    int bubble;
    level = $urandom_range(15, 0);
    bubble = $urandom_range(15, 1);
    code = '0;
    for (int k = 1; k <= 15; k++) code[k] = k <= level;
    if ($urandom_range(3, 0) == 0) code[bubble] = ~code[bubble];
    return code;
  endfunction

  // CLOCK
  // reg_clk stays unknown until reset is asserted, as before the clock generator starts.
  initial begin
    clk = 1'bx;
    @(negedge rst_n);
    #(PERIOD / 4);
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // STIMULUS
  // Inputs turn known with the release of reset, and are changed at the clock's fall.
  initial begin
    rst_n = 1'bx;
    t = 'x;
    unknown_outputs = 0;
    cycles_checked = 0;

    #(PERIOD);
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    t = random_code();
    repeat (CYCLES) begin
      @(negedge clk);
      t = random_code();
    end
    #(PERIOD / 4);

    if (cycles_checked < CYCLES) $fatal(1, "only %0d cycles checked", cycles_checked);
    $display("cycles_checked = %0d", cycles_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // CHECK
  // Read a quarter period after each rise, from the first rise under reset on.
  always @(posedge clk) begin
    #(PERIOD / 4);
    cycles_checked++;
    if ($isunknown(dout)) begin
      unknown_outputs++;
      $display("%t: dout = %b", $time, dout);
    end
  end

  // An unknown output while reset is held is counted at once, not at the next rise
  initial begin
    @(negedge rst_n);
    #(PERIOD / 8);
    if ($isunknown(dout)) begin
      unknown_outputs++;
      $display("%t: dout = %b right after reset", $time, dout);
    end
  end

endmodule
