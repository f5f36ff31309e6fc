// ---------------------------------------------------------------
// thurs_model_tb.sv   sine and level testbench of the model
// ---------------------------------------------------------------
`timescale 1ns / 1fs

module thurs_model_tb;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  real        vin       = 0.0;
  real        vin_slope = 0.0;
  logic [6:0] trim_a, trim_b;
  logic       sample_path, backend_valid, backend_path;
  logic [1:0] decision;
  logic [8:0] backend;
  logic [9:0] code;
  real        residue;

  thurs_adc_model dut (
      .clk           (clk),
      .rst_n         (rst_n),
      .vin           (vin),
      .vin_slope     (vin_slope),
      .trim_a        (trim_a),
      .trim_b        (trim_b),
      .sample_path   (sample_path),
      .decision      (decision),
      .backend_valid (backend_valid),
      .backend_path  (backend_path),
      .backend       (backend),
      .residue       (residue),
      .code          (code)
  );

  // ---------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------
  localparam real PI = 3.14159265358979323846;

  int  mode, count;
  real fs, fin, amplitude;
  real levels[];

  function automatic void read_stimulus();
    int trim;
    mode = thurs_model_params::param_int("mode");
    if (mode == 1) begin
      fs        = thurs_model_params::param_real("fs");
      fin       = thurs_model_params::param_real("fin");
      amplitude = thurs_model_params::param_real("amplitude");
      count     = thurs_model_params::param_int("samples");
    end else if (mode == 2) begin
      // Level results do not depend on the clock, because the residue is
      // read after settle_time whatever the period.
      fs    = 40e6;
      count = thurs_model_params::param_int("levels");
      levels = new[count];
      foreach (levels[k])
        levels[k] = thurs_model_params::param_real($sformatf("level%0d", k));
    end else
      $fatal(1, "model: mode must be 1 (sine) or 2 (levels), not %0d", mode);
    if (count < 1 || fs <= 0.0)
      $fatal(1, "model: need at least one sample and a positive fs");

    trim = thurs_model_params::param_int("trim_a");
    if (trim < 0 || trim > 127)
      $fatal(1, "model: trim_a %0d is outside 0 to 127", trim);
    trim_a = 7'(trim);
    trim = thurs_model_params::param_int("trim_b");
    if (trim < 0 || trim > 127)
      $fatal(1, "model: trim_b %0d is outside 0 to 127", trim);
    trim_b = 7'(trim);
  endfunction

  // Input at edge n, counted from reset release
  task automatic drive(int n);
    real phase;
    if (n >= count) begin
      vin       = 0.0;
      vin_slope = 0.0;
    end else if (mode == 1) begin
      phase     = 2.0 * PI * fin * n / fs;
      vin       = amplitude * $sin(phase);
      vin_slope = 2.0 * PI * fin * amplitude * $cos(phase);
    end else begin
      vin       = levels[n];
      vin_slope = 0.0;
    end
  endtask

  // ---------------------------------------------------------------
  // Conversion and record
  // ---------------------------------------------------------------
  real vin_at[], sampled_at[];
  int  decision_at[];

  initial begin
    string out_name;
    int    out;
    real   half;

    read_stimulus();
    if (!$value$plusargs("out=%s", out_name))
      $fatal(1, "model: no +out=FILE given");
    out = $fopen(out_name, "w");
    if (out == 0)
      $fatal(1, "model: cannot write %s", out_name);

    vin_at      = new[count];
    sampled_at  = new[count];
    decision_at = new[count];
    half        = 0.5e9 / fs;

    // Two cycles in reset, released while the clock is low
    repeat (2) begin
      #(half) clk = 1'b1;
      #(half) clk = 1'b0;
    end
    rst_n = 1'b1;

    // One edge more than samples, so the back end converts the last one
    for (int n = 0; n <= count; n++) begin
      drive(n);
      #(half) clk = 1'b1;
      #(half / 2);
      if (sample_path != n % 2 || backend_valid != (n > 0))
        $fatal(1, "model: outputs out of step at edge %0d", n);
      if (n < count) begin
        vin_at[n]      = vin;
        sampled_at[n]  = dut.stage.sampled;
        decision_at[n] = decision[1] ? 1 : (decision[0] ? -1 : 0);
      end
      if (n > 0) begin
        if (backend_path != (n - 1) % 2)
          $fatal(1, "model: back end out of step at edge %0d", n);
        $fwrite(out, "%0d %0d %.9g %.9g %0d %.9g %0d %0d\n", n - 1, backend_path, vin_at[n - 1],
                sampled_at[n - 1], decision_at[n - 1], residue, backend, code);
      end
      #(half / 2) clk = 1'b0;
    end

    $fclose(out);
    $finish;
  end

endmodule
