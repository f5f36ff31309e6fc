// ---------------------------------------------------------------
// logic_reset_tb.sv   THURS logic outputs through reset
// ---------------------------------------------------------------
`timescale 1ns / 1ps

module thurs_logic_reset_tb;

    localparam real    PERIOD        = 25.0;   // ns
    localparam integer UNKNOWN_CYCLES = 8;
    localparam integer RESET_CYCLES   = 4;
    localparam integer RANDOM_CYCLES  = 4;
    localparam integer CHECK_CYCLES   = 64;
    localparam integer ROUNDS         = 3;
    localparam integer MESSAGE_LIMIT  = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sample_path;
    logic [1:0] decision;
    logic [8:0] backend;
    logic       trim_write;
    logic       trim_select;
    logic [6:0] trim_data;
    logic [9:0] code;
    logic       code_valid;
    logic       code_path;
    logic [6:0] trim_readback;
    logic [6:0] trim_a;
    logic [6:0] trim_b;

    always #(PERIOD / 2) clk = ~clk;

    thurs_logic dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .sample_path   (sample_path),
        .decision      (decision),
        .backend       (backend),
        .code          (code),
        .code_valid    (code_valid),
        .code_path     (code_path),
        .trim_write    (trim_write),
        .trim_select   (trim_select),
        .trim_data     (trim_data),
        .trim_readback (trim_readback),
        .trim_a        (trim_a),
        .trim_b        (trim_b)
    );

    // ---------------------------------------------------------------
    // Counts
    // ---------------------------------------------------------------
    integer unknowns = 0;
    integer failures = 0;
    integer checks   = 0;
    integer seed     = 11;
    integer round;
    integer bit_index;

    wire [32:0] outputs = {code, code_valid, code_path, trim_readback, trim_a, trim_b};

    task automatic count_unknowns(input string when);
        integer found;
        found = 0;
        for (bit_index = 0; bit_index < $bits(outputs); bit_index = bit_index + 1)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) found = found + 1;
        checks = checks + 1;
        if (found > 0) begin
            unknowns = unknowns + found;
            if (unknowns <= MESSAGE_LIMIT) $display("UNKNOWN %0t, %s: %b", $time, when, outputs);
        end
    endtask

    // outputs in reset hold the middle trim code and no word
    task automatic check_reset_values;
        if (trim_a !== 7'd64 || trim_b !== 7'd64 || trim_readback !== 7'd64
            || code !== 10'd0 || code_valid !== 1'b0 || code_path !== 1'b0) begin
            failures = failures + 1;
            if (failures <= MESSAGE_LIMIT) $display("FAIL %0t: outputs in reset %b", $time, outputs);
        end
    endtask

    task automatic drive_unknown;
        sample_path = 1'bx;
        decision    = 2'bxx;
        backend     = 9'bx;
        trim_write  = 1'bx;
        trim_select = 1'bx;
        trim_data   = 7'bx;
    endtask

    task automatic drive_random;
        sample_path = $random(seed);
        decision    = $random(seed);
        backend     = $random(seed);
        trim_write  = $random(seed);
        trim_select = $random(seed);
        trim_data   = $random(seed);
    endtask

    // ---------------------------------------------------------------
    // Rounds
    // ---------------------------------------------------------------
    // Round 0 starts from power-up with rst_n unknown. Later rounds assert
    // rst_n at a random point of a running cycle, so the asynchronous path is
    // checked off the clock edge too.
    initial begin
        $timeformat(-9, 1, " ns", 1);
        rst_n = 1'bx;
        drive_unknown();
        repeat (UNKNOWN_CYCLES) @(negedge clk);

        for (round = 0; round < ROUNDS; round = round + 1) begin
            #(1 + ($random(seed) & 7));
            rst_n = 1'b0;
            #1;
            count_unknowns("reset asserted");
            check_reset_values();

            drive_unknown();
            repeat (RESET_CYCLES) begin
                @(negedge clk);
                count_unknowns("in reset, inputs unknown");
                check_reset_values();
            end
            repeat (RANDOM_CYCLES) begin
                drive_random();
                @(negedge clk);
                count_unknowns("in reset, inputs random");
                check_reset_values();
            end

            #(1 + ($random(seed) & 7));
            rst_n = 1'b1;
            repeat (CHECK_CYCLES) begin
                @(negedge clk);
                count_unknowns("after release");
                drive_random();
            end
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
