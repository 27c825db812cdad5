// ---------------------------------------------------------------------------
// sequencer.sv -- power-up and power-down sequencer
// ---------------------------------------------------------------------------

// clk must keep running while enable is high and for at least 12 cycles after
// enable falls. The enables freeze when clk stops, and a clock stopped early
// leaves the amplifier on.

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic bias_en,
    output logic load_en,
    output logic negr_en,
    output logic ready
);

    // -----------------------------------------------------------------------
    // Phase lengths in clk cycles
    // -----------------------------------------------------------------------

    localparam int LOAD_ON_CYCLES  = 4;
    localparam int NEGR_ON_CYCLES  = 8;
    localparam int READY_CYCLES    = 4;
    localparam int LOAD_OFF_CYCLES = 2;
    localparam int BIAS_OFF_CYCLES = 4;

    logic       awake;
    logic       busy;
    logic       stay_awake;
    logic       stoppable_clk;
    logic       gated_clk;
    logic       sync_first;
    logic       sync_second;
    logic       was_on;
    logic [2:0] count;
    logic       on;
    logic       turning;
    logic       immediate;
    logic       at_rest;
    logic       done;
    logic       step;

    // -----------------------------------------------------------------------
    // Clock gate
    // -----------------------------------------------------------------------

    // clk is stopped by an AND gate ahead of the latch-based gate, because the
    // lgcp's own clock inverters draw about 1 uA at 40 MHz with 1 ns edges at
    // ff_hot. With awake low the AND's NMOS stack is cut, and the clk edges
    // draw no crowbar current.
    //
    // Timing exception: enable reaches both gates unsynchronised, so enable to
    // clock_stop/B and clock_gate/GATE is a false path. A rise near a clk edge
    // can give a runt gated pulse. In idle every flop except sync_first and
    // stay_awake already holds its D value. sync_first is the synchroniser's
    // first stage and stay_awake only keeps clk for one more cycle, so a runt
    // does no harm.
    //
    // awake is taken from a flop, not from the state, because the state's OR
    // has a static hazard. When a one-cycle enable pulse passes from
    // sync_first to sync_second, sync_first's path to awake is two gates
    // shorter, so awake dips while clk is high and the AND passes a second
    // rising edge. stay_awake holds awake for one cycle after the state is
    // idle, and falls after the last flop has settled, so the gated pulse
    // that it shortens has already been captured.
    assign busy  = sync_first | sync_second | was_on | (|count)
                 | bias_en | load_en | negr_en | ready;
    assign awake = enable | stay_awake;

    sg13g2_and2_1 clock_stop (
        .X (stoppable_clk),
        .A (clk),
        .B (awake)
    );

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (stoppable_clk),
        .GATE (awake)
    );

    // -----------------------------------------------------------------------
    // Phase step
    // -----------------------------------------------------------------------

    assign on      = sync_second;
    assign turning = on != was_on;

    always_comb begin
        immediate = 1'b0;
        at_rest   = 1'b0;
        done      = 1'b0;

        if (on) begin
            if (!bias_en)
                immediate = 1'b1;
            else if (!load_en)
                done = count == 3'(LOAD_ON_CYCLES - 1);
            else if (!negr_en)
                done = count == 3'(NEGR_ON_CYCLES - 1);
            else if (!ready)
                done = count == 3'(READY_CYCLES - 1);
            else
                at_rest = 1'b1;
        end else begin
            if (negr_en || ready)
                immediate = 1'b1;
            else if (load_en)
                done = count == 3'(LOAD_OFF_CYCLES - 1);
            else if (bias_en)
                done = count == 3'(BIAS_OFF_CYCLES - 1);
            else
                at_rest = 1'b1;
        end

        // A change of direction restarts the count of the current phase
        step = immediate || (done && !turning);
    end

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
            was_on      <= 1'b0;
            stay_awake  <= 1'b0;
            count       <= '0;
            bias_en     <= 1'b0;
            load_en     <= 1'b0;
            negr_en     <= 1'b0;
            ready       <= 1'b0;
        end else begin
            sync_first  <= enable;
            sync_second <= sync_first;
            was_on      <= on;
            stay_awake  <= enable | busy;

            if (step || turning || at_rest)
                count <= '0;
            else
                count <= count + 3'd1;

            if (step) begin
                if (on) begin
                    if (!bias_en)
                        bias_en <= 1'b1;
                    else if (!load_en)
                        load_en <= 1'b1;
                    else if (!negr_en)
                        negr_en <= 1'b1;
                    else
                        ready <= 1'b1;
                end else begin
                    if (negr_en || ready) begin
                        negr_en <= 1'b0;
                        ready   <= 1'b0;
                    end else if (load_en) begin
                        load_en <= 1'b0;
                    end else begin
                        bias_en <= 1'b0;
                    end
                end
            end
        end
    end

endmodule
