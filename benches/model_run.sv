// Runs the converter model on a file of input samples and writes the code of each.
module model_run;
  timeunit 1ns;
  timeprecision 1ps;

  localparam int RESET_CYCLES = 3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         vin = 0.0;
  logic [15:1] t;
  logic [3:0]  dout;

  // The model's parameters are the kumlet_model_parameters.svh on the include path
  kumlet_model model (
      .clk  (clk),
      .rst_n(rst_n),
      .vin  (vin),
      .t    (t),
      .dout (dout)
  );

  string inputs_path = "inputs.txt";
  string codes_path = "codes.txt";
  real   samples [$];

  // INPUT SAMPLES
  task automatic read_samples();
    int    file;
    int    number;
    int    fields;
    string line;
    string extra;
    real   value;

    file = $fopen(inputs_path, "r");
    if (file == 0) $fatal(1, "%s: cannot open", inputs_path);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      fields = $sscanf(line, "%f %s", value, extra);
      if (fields == 2) $fatal(1, "%s:%0d: unexpected %s", inputs_path, number, extra);
      if (fields != 1) $fatal(1, "%s:%0d: expected one number: %s", inputs_path, number, line);
      samples.push_back(value);
    end
    $fclose(file);
    if (samples.size() == 0) $fatal(1, "%s: no samples", inputs_path);
  endtask

  // ONE CLOCK PERIOD
  // vin changes 1 ns ahead of the sampling edge and dout is read 1 ns after the clk fall.
  // By then the fall (reg_clk rise) has moved the code of the previous period's sample
  // to dout.
  task automatic period(input real level, output logic [3:0] code);
    vin = level;
    #1 clk = 1'b1;
    #2 clk = 1'b0;
    #1 code = dout;
  endtask

  initial begin
    int          file;
    logic [3:0]  code;

    void'($value$plusargs("inputs=%s", inputs_path));
    void'($value$plusargs("codes=%s", codes_path));
    read_samples();

    // RESET
    // Held at mid-scale, the idle input
    repeat (RESET_CYCLES) period(0.0, code);
    rst_n = 1'b1;

    // CONVERSION
    file = $fopen(codes_path, "w");
    if (file == 0) $fatal(1, "%s: cannot write", codes_path);
    period(samples[0], code);
    for (int n = 1; n <= samples.size(); n++) begin
      period(n < samples.size() ? samples[n] : samples[n - 1], code);
      if ($isunknown(code)) $fatal(1, "sample %0d: unknown code %b", n - 1, code);
      $fdisplay(file, "%0d", code);
    end
    $fclose(file);
    $finish;
  end

endmodule
