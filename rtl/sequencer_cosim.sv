// ---------------------------------------------------------------------------
// sequencer_cosim.sv -- sequencer wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 10ps

// vlnggen reorders scalar ports, so the sequencer is reached through one
// input vector and one output vector.
module sequencer_cosim (
    input  logic [2:0] digital_in,
    output logic [3:0] digital_out
);

    sequencer sequencer (
        .clk     (digital_in[2]),
        .rst_n   (digital_in[1]),
        .enable  (digital_in[0]),
        .bias_en (digital_out[3]),
        .load_en (digital_out[2]),
        .negr_en (digital_out[1]),
        .ready   (digital_out[0])
    );

endmodule
