// ---------------------------------------------------------------
// thurs_adc_model.sv   THURS stage with ideal back end, 10-bit word
// ---------------------------------------------------------------
`timescale 1ns / 1fs

module thurs_adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  real        vin_slope,
    input  logic [6:0] trim_a,
    input  logic [6:0] trim_b,
    output logic       sample_path,
    output logic [1:0] decision,
    output logic       backend_valid,
    output logic       backend_path = 1'b0,
    output logic [8:0] backend,
    output real        residue,
    output logic [9:0] code
);

  real        sampled;
  real        amplified;
  logic       amplified_valid;
  logic [1:0] backend_decision = 2'b00;

  thurs_stage_model stage (
      .clk           (clk),
      .rst_n         (rst_n),
      .vin           (vin),
      .vin_slope     (vin_slope),
      .trim_a        (trim_a),
      .trim_b        (trim_b),
      .sample_path   (sample_path),
      .decision      (decision),
      .sampled       (sampled),
      .residue       (amplified),
      .residue_valid (amplified_valid)
  );

  thurs_backend_model back_end (
      .clk          (clk),
      .rst_n        (rst_n),
      .sample_valid (amplified_valid),
      .sample       (amplified),
      .valid        (backend_valid),
      .held         (residue),
      .code         (backend)
  );

  // ---------------------------------------------------------------
  // Path and decision of the residue in the back end
  // ---------------------------------------------------------------
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      backend_path     <= 1'b0;
      backend_decision <= 2'b00;
    end else if (amplified_valid) begin
      backend_path     <= sample_path;
      backend_decision <= decision;
    end

  // Word B + 256 (D + 1)
  always_comb begin
    code = 10'd0;
    if (backend_valid)
      case (backend_decision)
        2'b10:   code = 10'(backend) + 10'd512;
        2'b01:   code = 10'(backend);
        default: code = 10'(backend) + 10'd256;
      endcase
  end

endmodule
