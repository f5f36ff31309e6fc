// ---------------------------------------------------------------
// thurs_word.sv   10-bit word from decision and back-end code
// ---------------------------------------------------------------
module thurs_word (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sample_path,
    input  logic [1:0] decision,
    input  logic [8:0] backend,
    output logic [9:0] code,
    output logic       code_valid,
    output logic       code_path
);

    logic [1:0] held_decision;
    logic       held_path;
    logic       held_valid;
    logic [1:0] segment;

    // ---------------------------------------------------------------
    // Decision held until its back-end code arrives
    // ---------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            held_decision <= 2'b00;
            held_path     <= 1'b0;
            held_valid    <= 1'b0;
        end else begin
            held_decision <= decision;
            held_path     <= sample_path;
            held_valid    <= 1'b1;
        end

    // ---------------------------------------------------------------
    // Word
    // ---------------------------------------------------------------
    // D + 1 from {dh, dl}. Both comparators high cannot occur with the
    // thresholds apart, and it reads as D = 0.
    always_comb
        case (held_decision)
            2'b10:   segment = 2'd2;
            2'b01:   segment = 2'd0;
            default: segment = 2'd1;
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code       <= 10'd0;
            code_path  <= 1'b0;
            code_valid <= 1'b0;
        end else begin
            code       <= {segment, 8'd0} + {1'b0, backend};
            code_path  <= held_path;
            code_valid <= held_valid;
        end

endmodule
