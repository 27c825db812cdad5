// ---------------------------------------------------------------------------
// reset_test.sv -- unknown outputs after reset in Icarus
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// Icarus 13 passes only a literal on to the model's string parameter, not a
// parameter of this module, so the file's path is given as a macro.
`ifndef PARAMETER_FILE
`define PARAMETER_FILE "model/params_tt.txt"
`endif

module reset_test;

    localparam real HALF_PERIOD_NS = 12.5;
    localparam real SAMPLE_NS      = 0.001;
    localparam real CHANGE_NS      = 18.0;
    localparam int  RANDOM_SEED    = 20251;
    localparam int  UNRESET_CYCLES = 3;
    localparam int  RESET_CYCLES   = 4;
    localparam int  RUN_CYCLES     = 40;

    // -----------------------------------------------------------------------
    // Model
    // -----------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable;
    logic [6:0] cap_trim;
    logic [4:0] tail_trim;
    real        wanted_in;
    real        image_in;
    logic       ready;
    logic       bias_en;
    logic       load_en;
    logic       negr_en;
    real        wanted_out;
    real        image_out;
    real        gain_db;
    real        rejection_db;
    real        settled_rejection_db;

    zanotch_model #(
        .PARAMS (`PARAMETER_FILE)
    ) model (
        .clk                  (clk),
        .rst_n                (rst_n),
        .enable               (enable),
        .cap_trim             (cap_trim),
        .tail_trim            (tail_trim),
        .channel              (8'd40),
        .wanted_in            (wanted_in),
        .image_in             (image_in),
        .wanted_out           (wanted_out),
        .image_out            (image_out),
        .ready                (ready),
        .bias_en              (bias_en),
        .load_en              (load_en),
        .negr_en              (negr_en),
        .gain_db              (gain_db),
        .rejection_db         (rejection_db),
        .settled_rejection_db (settled_rejection_db)
    );

    always #HALF_PERIOD_NS clk = !clk;

    // -----------------------------------------------------------------------
    // Sampling
    // -----------------------------------------------------------------------

    bit unknown [4] = '{0, 0, 0, 0};
    bit sampling    = 1'b0;
    int samples     = 0;

    // Icarus 13 returns 1 from $isunknown on a bit of an automatic vector
    // even when the bit is known, so each output is compared by name.
    function automatic bit is_unknown(logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    task automatic note_unknown(int index, string name, logic value);
        if (is_unknown(value) && !unknown[index]) begin
            unknown[index] = 1'b1;
            $display("unknown: %s is %b at %.3f ns", name, value, $realtime);
        end
    endtask

    task automatic sample();
        samples++;
        note_unknown(0, "bias_en", bias_en);
        note_unknown(1, "load_en", load_en);
        note_unknown(2, "negr_en", negr_en);
        note_unknown(3, "ready", ready);
    endtask

    always @(clk) begin
        #SAMPLE_NS;
        if (sampling)
            sample();
    end

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------

    initial begin
        int seed;
        int enable_value;
        int count;

        if (!$value$plusargs("enable=%d", enable_value) || enable_value < 0 || enable_value > 1)
            $fatal(1, "reset_test: give +enable=0 or +enable=1");

        seed      = RANDOM_SEED;
        enable    = enable_value[0];
        cap_trim  = 7'($random(seed));
        tail_trim = 5'($random(seed));
        wanted_in = ($random(seed) & 1023) * 1.0e-5;
        image_in  = ($random(seed) & 1023) * 1.0e-5;
        $display("inputs: enable %b, cap_trim %0d, tail_trim %0d, wanted_in %.5f V, image_in %.5f V",
                 enable, cap_trim, tail_trim, wanted_in, image_in);

        // The test means nothing if a flop already holds a value
        #1.0;
        if (!is_unknown(bias_en) || !is_unknown(load_en) || !is_unknown(negr_en) || !is_unknown(ready))
            $fatal(1, "reset_test: an output is known before the reset, so a flop was initialised");

        repeat (UNRESET_CYCLES) @(posedge clk);
        #CHANGE_NS;
        rst_n    = 1'b0;
        sampling = 1'b1;
        #SAMPLE_NS;
        sample();

        repeat (RESET_CYCLES) @(posedge clk);
        #CHANGE_NS;
        rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
        #HALF_PERIOD_NS;

        count = 0;
        for (int index = 0; index < 4; index++)
            count += unknown[index];
        $display("outputs: bias_en %b, load_en %b, negr_en %b, ready %b after %0d samples",
                 bias_en, load_en, negr_en, ready, samples);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
