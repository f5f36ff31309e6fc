// ---------------------------------------------------------------
// logic_tb.sv   THURS logic driven by the real-number model
// ---------------------------------------------------------------
`timescale 1ns / 1ps

module thurs_logic_tb;

    // ---------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------
    localparam real    PERIOD        = 25.0;       // ns, 40 MS/s
    localparam real    FREQUENCY     = 40.0e6;
    localparam integer SINE_SAMPLES  = 1024;
    localparam integer SINE_CYCLES   = 229;        // coprime with SINE_SAMPLES
    localparam real    AMPLITUDE     = 0.3776;     // V, -0.5 dBFS
    localparam integer LEVEL_COUNT   = 20;
    localparam integer TOTAL         = SINE_SAMPLES + 2 * LEVEL_COUNT;
    localparam integer WRITE_START   = 8;
    localparam integer MESSAGE_LIMIT = 20;

    // The two synchroniser stages hold the logic in reset over edges 0 and 1,
    // so its first word is that of sample 1, two edges after the sample.
    localparam integer FIRST_WORD = 1;
    localparam integer LATENCY    = 2;

    real levels [0:LEVEL_COUNT-1];

    logic       clk = 1'b0;
    logic       rst_n;
    real        vin;
    real        vin_slope;
    logic [6:0] trim_a;
    logic [6:0] trim_b;
    logic       sample_path;
    logic [1:0] decision;
    logic       backend_valid;
    logic       backend_path;
    logic [8:0] backend;
    real        residue;
    logic [9:0] model_code;

    logic       trim_write;
    logic       trim_select;
    logic [6:0] trim_data;
    logic [6:0] trim_readback;
    logic [9:0] code;
    logic       code_valid;
    logic       code_path;

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------
    // Model and logic
    // ---------------------------------------------------------------
    thurs_adc_model model (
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
        .code          (model_code)
    );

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
    // Failure count
    // ---------------------------------------------------------------
    integer failures = 0;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= MESSAGE_LIMIT) $display("FAIL %0t: %s", $time, message);
    endtask

    // ---------------------------------------------------------------
    // Input and trim writes
    // ---------------------------------------------------------------
    integer seed = 7;
    integer index;
    real    angle;

    task automatic set_input(input integer k);
        if (k < SINE_SAMPLES) begin
            angle     = 2.0 * 3.14159265358979 * SINE_CYCLES * k / SINE_SAMPLES;
            vin       = AMPLITUDE * $sin(angle);
            vin_slope = AMPLITUDE * 2.0 * 3.14159265358979 * SINE_CYCLES * FREQUENCY
                        / SINE_SAMPLES * $cos(angle);
        end else begin
            // each level on path A, then on path B
            vin       = levels[((k - SINE_SAMPLES) / 2) % LEVEL_COUNT];
            vin_slope = 0.0;
        end
    endtask

    task automatic set_write(input integer k);
        trim_write  = 1'b0;
        trim_select = $random(seed);
        trim_data   = $random(seed);
        if (k >= WRITE_START && k < TOTAL - 4 && ($random(seed) & 3) == 0) trim_write = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);
        // levels about both thresholds, mid-scale and beyond full scale
        levels[0]  =  0.0;      levels[1]  =  0.099;    levels[2]  =  0.101;
        levels[3]  = -0.099;    levels[4]  = -0.101;    levels[5]  =  0.2;
        levels[6]  = -0.2;      levels[7]  =  0.35;     levels[8]  = -0.35;
        levels[9]  =  0.399;    levels[10] = -0.399;    levels[11] =  0.45;
        levels[12] = -0.45;     levels[13] =  0.05;     levels[14] = -0.05;
        levels[15] =  0.15;     levels[16] = -0.15;     levels[17] =  0.3;
        levels[18] = -0.3;      levels[19] =  0.001;

        rst_n       = 1'b0;
        vin         = 0.0;
        vin_slope   = 0.0;
        trim_write  = 1'b0;
        trim_select = 1'b0;
        trim_data   = 7'd0;

        repeat (4) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        for (index = 0; index < TOTAL + LATENCY + 2; index = index + 1) begin
            set_input(index);
            set_write(index);
            @(posedge clk);
            @(negedge clk);
        end

        finish_run();
    end

    // ---------------------------------------------------------------
    // Checks at every edge
    // ---------------------------------------------------------------
    // Edge k is the k-th rising edge with rst_n high. Path A samples at
    // even edges and amplifies until the next one, so A starts sampling at
    // odd edges and B at even ones.
    integer     edge_index = -1;
    realtime    edge_time  = 0;
    logic [6:0] before_a, before_b;
    logic       write_now, select_now;
    logic [6:0] data_now;
    logic [6:0] pending_a = 7'd64, pending_b = 7'd64;
    logic [6:0] expected_a = 7'd64, expected_b = 7'd64;
    logic [6:0] expected_readback = 7'd64;
    logic       a_starts, b_starts;
    logic [9:0] prior_code;
    logic       prior_path, prior_valid = 1'b0;
    logic       word_due;
    integer     words = 0, changes_a = 0, changes_b = 0;
    integer     seen_high = 0, seen_middle = 0, seen_low = 0;

    always @(posedge clk) begin
        edge_time = $realtime;
        before_a   = trim_a;
        before_b   = trim_b;
        write_now  = trim_write;
        select_now = trim_select;
        data_now   = trim_data;
        if (rst_n === 1'b1) edge_index = edge_index + 1;

        #1;
        if (edge_index >= 0) begin
            // trim reference
            a_starts = edge_index % 2 == 1;
            b_starts = edge_index % 2 == 0;
            if (a_starts) expected_a = pending_a;
            if (b_starts) expected_b = pending_b;
            expected_readback = select_now ? pending_b : pending_a;
            if (edge_index >= LATENCY && write_now) begin
                if (select_now) pending_b = data_now;
                else            pending_a = data_now;
            end

            // trim codes move only at the edge that starts their path's sampling
            if (trim_a !== before_a) begin
                changes_a = changes_a + 1;
                if (!a_starts) fail($sformatf("trim_a moved from %0d to %0d at edge %0d, where path A starts amplifying",
                                              before_a, trim_a, edge_index));
            end
            if (trim_b !== before_b) begin
                changes_b = changes_b + 1;
                if (!b_starts) fail($sformatf("trim_b moved from %0d to %0d at edge %0d, where path B starts amplifying",
                                              before_b, trim_b, edge_index));
            end

            // written codes arrive
            if (trim_a !== expected_a)
                fail($sformatf("trim_a is %0d after edge %0d, expected %0d", trim_a, edge_index, expected_a));
            if (trim_b !== expected_b)
                fail($sformatf("trim_b is %0d after edge %0d, expected %0d", trim_b, edge_index, expected_b));
            if (edge_index >= LATENCY && trim_readback !== expected_readback)
                fail($sformatf("trim_readback is %0d after edge %0d, expected %0d",
                               trim_readback, edge_index, expected_readback));

            // the model's trim inputs are the logic's outputs
            if (model.trim_a !== trim_a || model.trim_b !== trim_b)
                fail($sformatf("model trim inputs %0d and %0d differ from the logic's %0d and %0d",
                               model.trim_a, model.trim_b, trim_a, trim_b));

            // model timing as the interface defines it
            if (sample_path !== edge_index[0])
                fail($sformatf("model sample_path %b after edge %0d", sample_path, edge_index));
            if (edge_index < TOTAL)
                case (decision)
                    2'b10:   seen_high   = seen_high + 1;
                    2'b00:   seen_middle = seen_middle + 1;
                    2'b01:   seen_low    = seen_low + 1;
                    default: fail($sformatf("model decision %b after edge %0d", decision, edge_index));
                endcase

            // words: after edge k the model holds sample k - 1 and the logic sample k - 2
            word_due = edge_index - LATENCY >= FIRST_WORD;
            if (code_valid !== word_due)
                fail($sformatf("code_valid %b after edge %0d, expected %b", code_valid, edge_index, word_due));
            if (code_valid === 1'b1) begin
                words = words + 1;
                if (prior_valid !== 1'b1)
                    fail($sformatf("word of sample %0d has no model code", edge_index - LATENCY));
                else if (code !== prior_code || code_path !== prior_path)
                    fail($sformatf("word of sample %0d is %0d on path %b, model %0d on path %b",
                                   edge_index - LATENCY, code, code_path, prior_code, prior_path));
                if (code_path !== (edge_index - LATENCY) % 2)
                    fail($sformatf("word of sample %0d on path %b", edge_index - LATENCY, code_path));
            end
            prior_code  = model_code;
            prior_path  = backend_path;
            prior_valid = backend_valid;
        end
    end

    // a trim code that moves away from a clock edge
    always @(trim_a or trim_b)
        if (rst_n === 1'b1 && edge_index >= 0 && $realtime != edge_time)
            fail($sformatf("trim code moved %0.3f ns after a clock edge", $realtime - edge_time));

    // ---------------------------------------------------------------
    // Coverage and result
    // ---------------------------------------------------------------
    // A run that misses a decision, a word or a trim change has not
    // checked what it claims, so each counts as a failure.
    task automatic finish_run;
        if (words < TOTAL - FIRST_WORD)
            fail($sformatf("%0d words checked, expected at least %0d", words, TOTAL - FIRST_WORD));
        if (seen_high == 0 || seen_middle == 0 || seen_low == 0)
            fail($sformatf("decisions seen: %0d high, %0d middle, %0d low", seen_high, seen_middle, seen_low));
        if (changes_a < 10 || changes_b < 10)
            fail($sformatf("trim changes seen: %0d on A, %0d on B", changes_a, changes_b));
        $display("words = %0d", words);
        $display("trim_changes = %0d", changes_a + changes_b);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
