// ---------------------------------------------------------------
// thurs_stage_model.sv   double-sampled 1.5-bit stage, real-number model
// ---------------------------------------------------------------
`timescale 1ns / 1fs

// Outputs start at their reset values, because a bench that holds rst_n low
// from time 0 gives the asynchronous reset no edge.
module thurs_stage_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  real        vin_slope,
    input  logic [6:0] trim_a,
    input  logic [6:0] trim_b,
    output logic       sample_path   = 1'b0,
    output logic [1:0] decision      = 2'b00,
    output real        sampled       = 0.0,
    output real        residue       = 0.0,
    output logic       residue_valid = 1'b0
);

  // ---------------------------------------------------------------
  // Parameters, index 0 for path A and 1 for path B
  // ---------------------------------------------------------------
  real gain[2], trim_step[2], dac[2], offset[2], zero_offset[2];
  real memory[2], decision_memory[2];
  real wn, zeta, slew, settle_time;
  real ron0, ron1, ron2, csample;
  real vth_high, vth_low;
  real noise_rms;
  int  noise_seed;

  initial begin
    string suffix;
    for (int path = 0; path < 2; path++) begin
      suffix = path ? "_b" : "_a";
      gain[path]            = thurs_model_params::param_real({"gain", suffix});
      trim_step[path]       = thurs_model_params::param_real({"trim_step", suffix});
      dac[path]             = thurs_model_params::param_real({"dac", suffix});
      offset[path]          = thurs_model_params::param_real({"offset", suffix});
      zero_offset[path]     = thurs_model_params::param_real({"zero_offset", suffix});
      memory[path]          = thurs_model_params::param_real({"memory", suffix});
      decision_memory[path] = thurs_model_params::param_real({"decision_memory", suffix});
    end
    wn          = thurs_model_params::param_real("wn");
    zeta        = thurs_model_params::param_real("zeta");
    slew        = thurs_model_params::param_real("slew");
    settle_time = thurs_model_params::param_real("settle_time");
    ron0        = thurs_model_params::param_real("ron0");
    ron1        = thurs_model_params::param_real("ron1");
    ron2        = thurs_model_params::param_real("ron2");
    csample     = thurs_model_params::param_real("csample");
    vth_high    = thurs_model_params::param_real("vth_high");
    vth_low     = thurs_model_params::param_real("vth_low");
    noise_rms   = thurs_model_params::param_real("noise_rms");
    noise_seed  = thurs_model_params::param_int("seed");

    if (wn <= 0.0 || zeta <= 0.0 || slew <= 0.0 || settle_time < 0.0)
      $fatal(1, "model: wn, zeta and slew must be positive and settle_time not negative");
  end

  // ---------------------------------------------------------------
  // Input noise
  // ---------------------------------------------------------------
  // noise_rms is the estimate from .noise of the amplifying configuration
  // plus the sampled kT/C, applied at the input as one Gaussian draw a sample.
  function automatic real uniform();
    int draw;
    draw = $random(noise_seed);
    return (real'(draw) + 2147483648.5) / 4294967296.0;
  endfunction

  localparam real PI = 3.14159265358979323846;

  function automatic real gaussian();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle  = 2.0 * PI * uniform();
    return radius * $cos(angle);
  endfunction

  // ---------------------------------------------------------------
  // OTA settling
  // ---------------------------------------------------------------
  // Error left by the closed-loop two-pole step response, as a fraction of the
  // step. Within 1e-6 of zeta = 1 the critically damped form is taken, because
  // the other two divide by zero there.
  function automatic real step_error(real t);
    real damped, root, fast, slow;
    if (zeta < 1.0 - 1e-6) begin
      damped = wn * $sqrt(1.0 - zeta * zeta);
      return $exp(-zeta * wn * t) * ($cos(damped * t) + zeta * wn / damped * $sin(damped * t));
    end
    if (zeta > 1.0 + 1e-6) begin
      root = wn * $sqrt(zeta * zeta - 1.0);
      slow = -zeta * wn + root;
      fast = -zeta * wn - root;
      return (fast * $exp(slow * t) - slow * $exp(fast * t)) / (fast - slow);
    end
    return $exp(-wn * t) * (1.0 + wn * t);
  endfunction

  // The output slews until the step left is below slew / (2 zeta wn). The
  // two-pole response then settles the rest as a fresh step, so the speed of
  // the output at the hand-over is ignored.
  function automatic real settle(real start, real target);
    real step, size, direction, linear_step, slewing;
    step        = target - start;
    size        = (step < 0.0) ? -step : step;
    direction   = (step < 0.0) ? -1.0 : 1.0;
    linear_step = slew / (2.0 * zeta * wn);

    if (size <= linear_step)
      return target - step * step_error(settle_time);

    slewing = (size - linear_step) / slew;
    if (slewing >= settle_time)
      return start + direction * slew * settle_time;
    return target - direction * linear_step * step_error(settle_time - slewing);
  endfunction

  // ---------------------------------------------------------------
  // Sampling, decision and amplification
  // ---------------------------------------------------------------
  int  next_path;
  int  last_decision;
  real last_residue;

  always @(posedge clk or negedge rst_n) begin
    int         path, level;
    logic [6:0] trim;
    real        tau, input_sample, trim_factor, target, amplified;

    if (!rst_n) begin
      next_path     = 0;
      last_decision = 0;
      last_residue  = 0.0;
      sample_path   <= 1'b0;
      decision      <= 2'b00;
      sampled       <= 0.0;
      residue       <= 0.0;
      residue_valid <= 1'b0;
    end else begin
      path = next_path;
      trim = path ? trim_b : trim_a;
      if ($isunknown(trim))
        $fatal(1, "model: trim code of path %s is unknown at %0.3f ns", path ? "B" : "A", $realtime);

      tau          = (ron0 + ron1 * vin + ron2 * vin * vin) * csample;
      input_sample = vin - tau * vin_slope + noise_rms * gaussian();

      if (input_sample > vth_high)
        level = 1;
      else if (input_sample < vth_low)
        level = -1;
      else
        level = 0;

      trim_factor = 1.0 - trim_step[path] * (int'(trim) - 64);
      target = trim_factor * (gain[path] * input_sample - level * dac[path])
             + offset[path] + (level == 0 ? zero_offset[path] : 0.0)
             + memory[path] * last_residue + decision_memory[path] * last_decision;
      amplified = settle(last_residue, target);

      sample_path   <= path[0];
      decision      <= {level == 1, level == -1};
      sampled       <= input_sample;
      residue       <= amplified;
      residue_valid <= 1'b1;

      last_residue  = amplified;
      last_decision = level;
      next_path     = 1 - path;
    end
  end

endmodule
