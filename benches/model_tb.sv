// ---------------------------------------------------------------------------
// model_tb.sv -- wake-up and channels of the model for its bench
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// The parameter file comes in as a macro, because Icarus 13 cannot pass a
// string parameter on to an instance's parameter.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params_tt.txt"
`endif

module model_tb #(
    parameter int CAP_40  = 64,
    parameter int TAIL_40 = 16,
    parameter int CAP_36  = 64,
    parameter int TAIL_36 = 16,
    parameter int CAP_64  = 64,
    parameter int TAIL_64 = 16
);

    // -----------------------------------------------------------------------
    // Timing, as in the wakeup bench
    // -----------------------------------------------------------------------

    localparam real CLOCK_START_NS = 10.0;
    localparam real RESET_NS       = 40.0;
    localparam real ENABLE_NS      = 100.0;
    localparam real STOP_NS        = 1600.0;
    localparam real SAMPLE_NS      = 1.0;
    localparam real TOLERANCE_DB   = 1.0;

    logic clk = 1'b0, rst_n = 1'b0, enable = 1'b0;
    logic [6:0] cap_trim  = 7'(CAP_40);
    logic [4:0] tail_trim = 5'(TAIL_40);
    logic [7:0] channel   = 8'd40;
    logic ready, bias_en, load_en, negr_en;
    real  wanted_out, image_out, gain_db, rejection_db, settled_rejection_db;

    zanotch_model #(.PARAMS(`MODEL_PARAMS)) dut (
        .clk                  (clk),
        .rst_n                (rst_n),
        .enable               (enable),
        .cap_trim             (cap_trim),
        .tail_trim            (tail_trim),
        .channel              (channel),
        .wanted_in            (0.01),
        .image_in             (0.01),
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

    initial begin
        #(CLOCK_START_NS) clk = 1'b1;
        forever #12.5 clk = !clk;
    end

    initial #(RESET_NS) rst_n = 1'b1;
    initial #(ENABLE_NS) enable = 1'b1;

    // -----------------------------------------------------------------------
    // Gain record
    // -----------------------------------------------------------------------

    localparam int SAMPLES = int'((STOP_NS - ENABLE_NS) / SAMPLE_NS);

    real gain_at [SAMPLES + 1];

    initial begin
        real final_db, settled_ns;

        // samples fall between the model's steps
        #(ENABLE_NS + SAMPLE_NS / 2);
        for (int k = 0; k <= SAMPLES; k++) begin
            gain_at[k] = gain_db;
            if (k < SAMPLES)
                #(SAMPLE_NS);
        end

        // the last sample outside the tolerance ends the wake-up
        final_db   = gain_at[SAMPLES];
        settled_ns = 0.0;
        for (int k = 0; k <= SAMPLES; k++)
            if (gain_at[k] < final_db - TOLERANCE_DB || gain_at[k] > final_db + TOLERANCE_DB)
                settled_ns = (k + 1.5) * SAMPLE_NS;
        if (settled_ns >= STOP_NS - ENABLE_NS)
            $fatal(1, "model_tb: the gain never settles");

        $display("gain_db = %.4f", final_db);
        $display("rejection_db = %.4f", rejection_db);
        $display("wakeup_us = %.4f", settled_ns * 1e-3);

        // channels 36 and 64 at their own codes, the pair already settled
        show_channel(36, CAP_36, TAIL_36);
        show_channel(64, CAP_64, TAIL_64);
        $finish;
    end

    task automatic show_channel(input int number, input int cap, input int tail);
        channel   = 8'(number);
        cap_trim  = 7'(cap);
        tail_trim = 5'(tail);
        #(10 * SAMPLE_NS);
        $display("channel%0d_gain_db = %.4f", number, gain_db);
        $display("channel%0d_rejection_db = %.4f", number, rejection_db);
    endtask

endmodule
