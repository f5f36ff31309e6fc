// ---------------------------------------------------------------
// thurs_trim.sv   trim registers of both paths
// ---------------------------------------------------------------
module thurs_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sample_path,
    input  logic       trim_write,
    input  logic       trim_select,
    input  logic [6:0] trim_data,
    output logic [6:0] trim_readback,
    output logic [6:0] trim_a,
    output logic [6:0] trim_b
);

    localparam logic [6:0] MIDDLE = 7'd64;

    logic [6:0] pending_a;
    logic [6:0] pending_b;

    // ---------------------------------------------------------------
    // Pending codes and read-back
    // ---------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pending_a <= MIDDLE;
            pending_b <= MIDDLE;
        end else if (trim_write) begin
            if (trim_select) pending_b <= trim_data;
            else             pending_a <= trim_data;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) trim_readback <= MIDDLE;
        else        trim_readback <= trim_select ? pending_b : pending_a;

    // ---------------------------------------------------------------
    // Codes to the stage
    // ---------------------------------------------------------------
    // Ahead of an edge, sample_path names the path that has amplified since
    // the last edge and starts sampling at this one. Only that path's code is
    // loaded, so a code never moves while its path amplifies.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim_a <= MIDDLE;
            trim_b <= MIDDLE;
        end else if (sample_path) begin
            trim_b <= pending_b;
        end else begin
            trim_a <= pending_a;
        end

endmodule
