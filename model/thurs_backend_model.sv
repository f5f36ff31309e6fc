// ---------------------------------------------------------------
// thurs_backend_model.sv   ideal 9-bit back end
// ---------------------------------------------------------------
module thurs_backend_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sample_valid,
    input  real        sample,
    output logic       valid,
    output real        held,
    output logic [8:0] code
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
