// Self-checking testbench of the encoder behind the converter model, on one parameter set a run.
// The set is the model's kumlet_model_parameters.svh on the include path, and +stimulus= names
// the stimulus made for it: nominal, metastable or bubbles.
`timescale 1ns / 1ps

// CODE CHECK
// Every code after reset is compared with the code expected from the decisions it was made from.
module encoder_check (
    input logic        clk,
    input logic        rst_n,
    input logic [15:1] t,
    input logic [3:0]  dout
);

  int mismatches = 0;
  int samples = 0;
  int bubbles = 0;        // samples whose decisions hold a 0 below a 1
  int edges = 0;          // reg_clk rises since the release of reset
  logic [15:1] previous;

  // A decision stands when at least two of it and its neighbours vote for it. Below
  // comparator 1 a one is taken, and above comparator 15 a zero.
  function automatic int expected_code(logic [15:1] decisions);
    int code;
    int votes;
    code = 0;
    for (int k = 1; k <= 15; k++) begin
      votes = (k == 1 ? 1 : int'(decisions[k - 1])) + int'(decisions[k])
            + (k == 15 ? 0 : int'(decisions[k + 1]));
      if (votes >= 2) code++;
    end
    return code;
  endfunction

  function automatic bit has_bubble(logic [15:1] decisions);
    for (int k = 1; k < 15; k++) begin
      if (!decisions[k] && decisions[k + 1]) return 1'b1;
    end
    return 1'b0;
  endfunction

  // reg_clk is the inverse of clk, so a clk fall is a reg_clk rise. Once it has passed, dout
  // holds the code of the decisions taken at the fall before.
  always @(negedge clk) begin : compare
    logic [15:1] taken;
    taken = t;
    #0.5;
    if (!rst_n) begin
      edges = 0;
    end else begin
      if (edges > 0) begin
        samples++;
        if (has_bubble(previous)) bubbles++;
        if ($isunknown(previous) || dout !== 4'(expected_code(previous))) begin
          mismatches++;
          if (mismatches <= 10)
            $display("%m at %0t ps: decisions %b, dout %b, expected %0d", $time, previous, dout,
                     expected_code(previous));
        end
      end
      edges++;
    end
    previous = taken;
  end

endmodule


module encoder_bench;

  localparam real PERIOD = 4.0;     // 250 MS/s
  localparam real STEP = 0.001;     // ramp step, V
  localparam real REACH = 0.45;     // ramps and random inputs reach one LSB beyond full scale, V
  localparam int RAMP_STEPS = 900;
  localparam int SINE_SAMPLES = 4096;
  localparam int SINE_CYCLES = 2015;
  localparam int RANDOM_SAMPLES = 2048;
  localparam int SAMPLES = 2 * (RAMP_STEPS + 1) + SINE_SAMPLES + RANDOM_SAMPLES;
  localparam int RESET_CYCLES = 3;
  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  real         vin = 0.0;
  logic [15:1] t;
  logic [3:0]  dout;

  typedef enum {NOMINAL, METASTABLE, BUBBLES} stimulus_t;
  string     stimulus_name;
  stimulus_t stimulus;

  // MODEL AND CHECK
  kumlet_model model (
      .clk  (clk),
      .rst_n(rst_n),
      .vin  (vin),
      .t    (t),
      .dout (dout)
  );

  encoder_check check (.clk(clk), .rst_n(rst_n), .t(t), .dout(dout));

  // STIMULUS
  function automatic real uniform(real low, real high);
    return low + (high - low) * (real'($urandom) / 4294967296.0);
  endfunction

  // Ramps up and down, the coherent sine at full scale, then random inputs
  function automatic real nominal_level(int n);
    if (n <= RAMP_STEPS) return -REACH + STEP * n;
    n -= RAMP_STEPS + 1;
    if (n <= RAMP_STEPS) return REACH - STEP * n;
    n -= RAMP_STEPS + 1;
    if (n < SINE_SAMPLES) return model.FULL_SCALE * $sin(2.0 * PI * SINE_CYCLES * n / SINE_SAMPLES);
    return uniform(-REACH, REACH);
  endfunction

  // Inside the window of a random comparator, at its threshold without the kickback memory
  function automatic real metastable_level();
    int k;
    k = $urandom_range(15, 1);
    return model.threshold[k] + uniform(-model.WINDOW, model.WINDOW);
  endfunction

  // Ramps up and down, then random inputs, every other one between a swapped pair
  function automatic real bubbles_level(int n);
    int k;
    if (n <= RAMP_STEPS) return -REACH + STEP * n;
    n -= RAMP_STEPS + 1;
    if (n <= RAMP_STEPS) return REACH - STEP * n;
    if (n % 2 == 0) return uniform(-REACH, REACH);
    case ($urandom_range(2, 0))
      0:       k = 1;
      1:       k = 8;
      default: k = 14;
    endcase
    return uniform(model.threshold[k + 1], model.threshold[k]);
  endfunction

  function automatic real level(int n);
    case (stimulus)
      NOMINAL:    return nominal_level(n);
      METASTABLE: return metastable_level();
      default:    return bubbles_level(n);
    endcase
  endfunction

  // CLOCK AND RESET
  always #(PERIOD / 2) clk = ~clk;

  initial begin
    repeat (RESET_CYCLES) @(posedge clk);
    #1 rst_n = 1'b1;
  end

  // Inputs change at the clk fall, halfway between sampling edges
  initial begin
    void'($value$plusargs("stimulus=%s", stimulus_name));
    if (stimulus_name == "nominal") stimulus = NOMINAL;
    else if (stimulus_name == "metastable") stimulus = METASTABLE;
    else if (stimulus_name == "bubbles") stimulus = BUBBLES;
    else $fatal(1, "+stimulus= must name nominal, metastable or bubbles");

    for (int n = 0; n < SAMPLES; n++) begin
      @(negedge clk);
      vin = level(n);
    end
    repeat (3) @(negedge clk);
    #1;

    if (stimulus != NOMINAL && check.bubbles == 0)
      $fatal(1, "no bubble reached the encoder on the %s stimulus", stimulus_name);

    $display("bubbles_checked = %0d", check.bubbles);
    $display("mismatches = %0d", check.mismatches);
    $display("samples_checked = %0d", check.samples);
    $finish;
  end

endmodule
