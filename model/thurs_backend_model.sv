// ---------------------------------------------------------------
// thurs_backend_model.sv   ideal 9-bit back end
// ---------------------------------------------------------------
`timescale 1ns / 1fs

// Outputs start at their reset values, because a bench that holds rst_n low
// from time 0 gives the asynchronous reset no edge.
module thurs_backend_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sample_valid,
    input  real        sample,
    output logic       valid = 1'b0,
    output real        held  = 0.0,
    output logic [8:0] code  = 9'd0
);

  real lsb;

  initial lsb = 2.0 * thurs_model_params::param_real("vr") / 512.0;

  function automatic logic [8:0] quantise(real value);
    real steps;
    steps = $floor(value / lsb) + 256.0;
    if (steps < 0.0)
      return 9'd0;
    if (steps > 511.0)
      return 9'd511;
    return 9'($rtoi(steps));
  endfunction

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      valid <= 1'b0;
      held  <= 0.0;
      code  <= 9'd0;
    end else if (sample_valid) begin
      valid <= 1'b1;
      held  <= sample;
      code  <= quantise(sample);
    end

endmodule
