// ---------------------------------------------------------------
// thurs_logic.sv   THURS output word and trim registers
// ---------------------------------------------------------------
module thurs_logic (
    input  logic       clk,
    input  logic       rst_n,

    // stage and back end
    input  logic       sample_path,
    input  logic [1:0] decision,
    input  logic [8:0] backend,

    // output word
    output logic [9:0] code,
    output logic       code_valid,
    output logic       code_path,

    // trim write port
    input  logic       trim_write,
    input  logic       trim_select,
    input  logic [6:0] trim_data,
    output logic [6:0] trim_readback,

    // trim codes to the stage
    output logic [6:0] trim_a,
    output logic [6:0] trim_b
);

    logic rst_sync_n;

    thurs_reset_sync reset_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    thurs_word word (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .sample_path (sample_path),
        .decision    (decision),
        .backend     (backend),
        .code        (code),
        .code_valid  (code_valid),
        .code_path   (code_path)
    );

    thurs_trim trim (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .sample_path   (sample_path),
        .trim_write    (trim_write),
        .trim_select   (trim_select),
        .trim_data     (trim_data),
        .trim_readback (trim_readback),
        .trim_a        (trim_a),
        .trim_b        (trim_b)
    );

endmodule
