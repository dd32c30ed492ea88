// Real-number model of the converter's comparators, ahead of the project's encoder.
module kumlet_model #(parameter string PARAMETERS = "kumlet_model.params") (
    input  logic        clk,     // sampling edge at the rise
    input  logic        rst_n,   // encoder reset
    input  real         vin,     // differential input, V
    output logic [15:1] t,       // comparator decisions, held like the SR latches
    output logic [3:0]  dout
);

  real threshold [15:1];    // after trim, V
  real memory_low [15:1];   // shift of each threshold after a cycle at -full_scale, V
  real memory_high [15:1];  // and after a cycle at +full_scale, V
  real window;              // metastable overdrive, V
  real full_scale;          // V
  int  seed;

  bit [31:0] draw_state;    // metastable decisions

  real previous_vin;
  bit  previous_valid;    // no memory on the first sample after reset

  // PARAMETER FILE
  localparam int NAMES = 48;

  function automatic string name_of(int n);
    if (n < 15) return $sformatf("threshold_%0d", n + 1);
    if (n < 30) return $sformatf("memory_low_%0d", n - 14);
    if (n < 45) return $sformatf("memory_high_%0d", n - 29);
    case (n)
      45:      return "window";
      46:      return "full_scale";
      default: return "seed";
    endcase
  endfunction

  function automatic void fail(string line, string reason);
    $fatal(1, "%s: %s: %s", PARAMETERS, reason, line);
  endfunction

  function automatic void read_parameters();
    int    file;
    int    fields;
    int    position;
    int    index;
    string line;
    string name;
    string extra;
    real   value;
    real   values [NAMES];
    bit    given [NAMES];

    foreach (given[n]) given[n] = 1'b0;
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "%s: cannot open", PARAMETERS);

    while ($fgets(line, file) != 0) begin
      position = 0;
      while (position < line.len() && line[position] != "#") position++;
      line = line.substr(0, position - 1);
      name = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (name == "") continue;
      if (fields == 3) fail(line, {"unexpected ", extra});
      if (fields != 2) fail(line, "expected a name and a number");
      if (value != value || value - value != 0.0) fail(line, "not a finite number");

      index = -1;
      for (int n = 0; n < NAMES; n++) begin
        if (name == name_of(n)) index = n;
      end
      if (index < 0) fail(line, "unknown name");
      if (given[index]) fail(line, "given twice");
      given[index]  = 1'b1;
      values[index] = value;
    end
    $fclose(file);

    for (int n = 0; n < NAMES; n++) begin
      if (!given[n]) $fatal(1, "%s: %s is missing", PARAMETERS, name_of(n));
    end

    for (int k = 1; k <= 15; k++) begin
      threshold[k]   = values[k - 1];
      memory_low[k]  = values[k + 14];
      memory_high[k] = values[k + 29];
    end
    window     = values[45];
    full_scale = values[46];
    seed       = $rtoi(values[47]);

    if (real'(seed) != values[47]) $fatal(1, "%s: seed is not an integer", PARAMETERS);
    if (window < 0.0) $fatal(1, "%s: window is negative", PARAMETERS);
    for (int k = 1; k <= 15; k++) begin
      if (threshold[k] <= -full_scale || threshold[k] >= full_scale)
        $fatal(1, "%s: threshold_%0d is not inside the full scale", PARAMETERS, k);
    end
  endfunction

  initial begin
    read_parameters();
    draw_state = seed;
    previous_vin = 0.0;
    previous_valid = 1'b0;
  end

  // KICKBACK MEMORY
  // Linear in the previous input on each side of the threshold, from nothing at the
  // threshold to the shift measured after a cycle at that end of the range
  function automatic real memory(int k, real previous);
    if (previous < threshold[k])
      return memory_low[k] * (threshold[k] - previous) / (threshold[k] + full_scale);
    else
      return memory_high[k] * (previous - threshold[k]) / (full_scale - threshold[k]);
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
      if (distance(vin, effective) < window) t[k] <= draw();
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
