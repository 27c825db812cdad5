// ---------------------------------------------------------------------------
// logic_bench.sv -- sequencer checks around the Zanotch model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// parameter file, set by run.sh
`ifndef PARAMETER_FILE
`define PARAMETER_FILE "model/params_tt.txt"
`endif

module logic_bench;

    // -----------------------------------------------------------------------
    // Timing and limits
    // -----------------------------------------------------------------------

    localparam real HALF_PERIOD_NS  = 12.5;
    localparam real SAMPLE_NS       = 0.001;
    localparam real STOPPED_NS      = 2000.0;
    localparam real SETTLED_DB      = 1.0;
    localparam int  LOAD_ON_CYCLES  = 4;
    localparam int  NEGR_ON_CYCLES  = 8;
    localparam int  READY_CYCLES    = 4;
    localparam int  LOAD_OFF_CYCLES = 2;
    localparam int  BIAS_OFF_CYCLES = 4;
    localparam int  STOP_CYCLES     = 12;
    localparam int  RANDOM_SEED     = 20251;

    localparam int CHECK_COUNT = 9;

    // A variable, because Icarus takes no unpacked array parameter
    string checks [CHECK_COUNT] = '{
        "power_up_order",
        "power_down_order",
        "restart_during_count",
        "reset_from_every_state",
        "clock_stop_after_12_cycles",
        "enable_with_clock_high",
        "random_enable",
        "pair_needs_bias_and_load",
        "ready_when_settled"
    };

    // -----------------------------------------------------------------------
    // Model
    // -----------------------------------------------------------------------

    // The model's sequencer is the RTL or the synthesised netlist, whichever
    // run.sh compiles with the bench.

    logic clk    = 1'b0;
    logic rst_n  = 1'b0;
    logic enable = 1'b0;
    logic ready;
    logic bias_en;
    logic load_en;
    logic negr_en;
    real  wanted_out;
    real  image_out;
    real  gain_db;
    real  rejection_db;
    real  settled_rejection_db;

    logic [6:0] cap_trim  = 7'd64;
    logic [4:0] tail_trim = 5'd16;

    zanotch_model #(
        .PARAMS (`PARAMETER_FILE)
    ) model (
        .clk                  (clk),
        .rst_n                (rst_n),
        .enable               (enable),
        .cap_trim             (cap_trim),
        .tail_trim            (tail_trim),
        .channel              (8'd40),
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

    // The model's figures hold at the file's trim codes, so the trim pins
    // are driven with those
    initial begin
        int    file;
        string line;
        string name;
        real   value;

        file = $fopen(`PARAMETER_FILE, "r");
        if (file != 0) begin
            while ($fgets(line, file) != 0) begin
                if ($sscanf(line, "%s %f", name, value) != 2)
                    continue;
                if (name == "cap_code")
                    cap_trim = 7'(int'(value));
                else if (name == "tail_code")
                    tail_trim = 5'(int'(value));
            end
            $fclose(file);
        end
    end

    function automatic logic [3:0] outputs();
        return {bias_en, load_en, negr_en, ready};
    endfunction

    // -----------------------------------------------------------------------
    // Clock
    // -----------------------------------------------------------------------

    bit clock_running = 1'b1;
    int edge_count    = 0;

    // A stopped clock is held low, and the edges stay on the 25 ns grid
    always begin
        #HALF_PERIOD_NS;
        clk = clock_running ? !clk : 1'b0;
    end

    // -----------------------------------------------------------------------
    // Reference sequence
    // -----------------------------------------------------------------------

    // stage is the number of enables on, in power-up order (bias_en, load_en,
    // negr_en, ready). A turn of direction restarts the current phase's count
    // at that edge, where only an immediate step can occur.
    bit first_stage;
    bit second_stage;
    bit going_up;
    int stage;
    int phase_start;
    bit reference_on = 1'b1;

    function automatic int phase_cycles(bit up, int from);
        if (up) begin
            case (from)
                0:       return 0;
                1:       return LOAD_ON_CYCLES;
                2:       return NEGR_ON_CYCLES;
                3:       return READY_CYCLES;
                default: return -1;
            endcase
        end
        case (from)
            4, 3:    return 0;
            2:       return LOAD_OFF_CYCLES;
            1:       return BIAS_OFF_CYCLES;
            default: return -1;
        endcase
    endfunction

    function automatic int next_stage(bit up, int from);
        if (up)
            return from + 1;
        return from >= 3 ? 2 : from - 1;
    endfunction

    function automatic logic [3:0] expected();
        return {stage >= 1, stage >= 2, stage >= 3, stage >= 4};
    endfunction

    task automatic reference_clear();
        first_stage  = 1'b0;
        second_stage = 1'b0;
        going_up     = 1'b0;
        stage        = 0;
        phase_start  = edge_count;
    endtask

    task automatic reference_step();
        bit turned;
        int length;

        turned   = second_stage != going_up;
        going_up = second_stage;
        length   = phase_cycles(going_up, stage);

        if (length == 0 || (length > 0 && !turned && edge_count - phase_start == length)) begin
            stage       = next_stage(going_up, stage);
            phase_start = edge_count;
        end else if (turned || length < 0) begin
            phase_start = edge_count;
        end

        second_stage = first_stage;
        first_stage  = enable;
    endtask

    always @(posedge clk) begin
        edge_count++;
        if (!rst_n)
            reference_clear();
        else
            reference_step();
    end

    always @(negedge rst_n) reference_clear();

    // -----------------------------------------------------------------------
    // Failure bookkeeping
    // -----------------------------------------------------------------------

    string      check_name;
    string      case_name;
    int         failures           = 0;
    int         mark               = 0;
    int         slowest_power_down = 0;
    logic [3:0] held_early;
    int         cases [CHECK_COUNT];
    int         failed_cases [CHECK_COUNT];
    bit         case_failed [CHECK_COUNT];

    // Icarus has no associative arrays, so the tallies are indexed by check
    function automatic int check_index(string check);
        for (int index = 0; index < CHECK_COUNT; index++)
            if (checks[index] == check)
                return index;
        return -1;
    endfunction

    // Each check counts at most one failure in a case
    task automatic fail(string check, string message);
        int index;

        index = check_index(check);
        if (index < 0)
            $fatal(1, "logic_bench: no check named %s", check);
        if (case_failed[index])
            return;
        case_failed[index] = 1'b1;
        failures++;
        failed_cases[index]++;
        $display("FAIL %s, %s: %s", check, case_name, message);
    endtask

    task automatic count_case(string check);
        int index;

        index = check_index(check);
        if (index < 0)
            $fatal(1, "logic_bench: no check named %s", check);
        cases[index]++;
    endtask

    // The two invariants are watched through every case
    task automatic begin_case(string check, string name);
        check_name = check;
        case_name  = name;
        for (int index = 0; index < CHECK_COUNT; index++)
            case_failed[index] = 1'b0;
        count_case(check);
        count_case("pair_needs_bias_and_load");
        count_case("ready_when_settled");
    endtask

    // -----------------------------------------------------------------------
    // Sampling
    // -----------------------------------------------------------------------

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    real worst_ready_db = 0.0;

    task automatic sample();
        if (ready === 1'b1 && magnitude(rejection_db - settled_rejection_db) > worst_ready_db)
            worst_ready_db = magnitude(rejection_db - settled_rejection_db);

        if (reference_on && outputs() !== expected())
            fail(check_name, $sformatf("cycle %0d: bias, load, negr, ready %b, expected %b",
                                       edge_count - mark, outputs(), expected()));

        if (negr_en !== 1'b0 && !(bias_en === 1'b1 && load_en === 1'b1))
            fail("pair_needs_bias_and_load",
                 $sformatf("cycle %0d: negr_en %b with bias_en %b and load_en %b",
                           edge_count - mark, negr_en, bias_en, load_en));

        if (ready !== 1'b0 && magnitude(rejection_db - settled_rejection_db) > SETTLED_DB)
            fail("ready_when_settled",
                 $sformatf("cycle %0d: ready at %.2f dB rejection, settled %.2f dB",
                           edge_count - mark, rejection_db, settled_rejection_db));
    endtask

    always @(clk) begin
        #SAMPLE_NS;
        sample();
    end

    // -----------------------------------------------------------------------
    // Stimulus steps
    // -----------------------------------------------------------------------

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // Waits for the next rising edge, then the given time into the cycle
    task automatic into_cycle(real ns);
        @(posedge clk);
        #(ns);
    endtask

    task automatic drive_enable(bit value, real ns);
        into_cycle(ns);
        enable = value;
        mark   = edge_count;
    endtask

    // Every case starts from a reset with enable low
    task automatic restart_idle();
        into_cycle(18.0);
        rst_n  = 1'b0;
        enable = 1'b0;
        cycles(2);
        into_cycle(18.0);
        rst_n = 1'b1;
        cycles(2);
        reference_on = 1'b1;
    endtask

    // enable high for the given number of cycles
    task automatic power_up_for(int count);
        drive_enable(1'b1, 18.0);
        cycles(count - 1);
        drive_enable(1'b0, 18.0);
    endtask

    // xorshift32, so the draws are the same in every simulator
    bit [31:0] random_state = RANDOM_SEED;

    function automatic int draw(int span);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return int'(random_state % 32'(span));
    endfunction

    // -----------------------------------------------------------------------
    // Power-up and power-down order
    // -----------------------------------------------------------------------

    // Rises with clk high are left to enable_with_clock_high, because the
    // gate can pass a runt pulse that moves the first capture.
    task automatic check_power_up();
        for (real ns = 14.0; ns < 25.0; ns += 3.0) begin
            begin_case("power_up_order", $sformatf("enable rises %.1f ns into the cycle", ns));
            restart_idle();
            drive_enable(1'b1, ns);
            cycles(30);
        end
    endtask

    task automatic check_power_down();
        for (real ns = 2.0; ns < 25.0; ns += 3.0) begin
            begin_case("power_down_order", $sformatf("enable falls %.1f ns into the cycle", ns));
            restart_idle();
            drive_enable(1'b1, 18.0);
            cycles(25);
            drive_enable(1'b0, ns);
            cycles(15);
        end

        // A clock stopped early holds the enables, and the power-down goes on
        // where it stopped once clk runs again
        begin_case("power_down_order", "clk stopped 8 cycles after enable falls");
        restart_idle();
        power_up_for(25);
        cycles(8);
        clock_running = 1'b0;
        #STOPPED_NS;
        held_early = outputs();
        clock_running = 1'b1;
        cycles(15);
    endtask

    // -----------------------------------------------------------------------
    // New enable during a count
    // -----------------------------------------------------------------------

    task automatic check_restart();
        for (int up = 1; up <= 20; up++) begin
            for (int down = 1; down <= 10; down++) begin
                begin_case("restart_during_count",
                           $sformatf("enable low after %0d cycles up, high again after %0d", up, down));
                restart_idle();
                power_up_for(up);
                cycles(down - 1);
                drive_enable(1'b1, 18.0);
                cycles(30);
                drive_enable(1'b0, 18.0);
                cycles(15);
            end
        end
    endtask

    // -----------------------------------------------------------------------
    // Reset from every state
    // -----------------------------------------------------------------------

    task automatic reset_now(real ns);
        #(ns);
        rst_n = 1'b0;
        #SAMPLE_NS;
        if (outputs() !== 4'b0000)
            fail("reset_from_every_state",
                 $sformatf("bias, load, negr, ready %b just after rst_n fell", outputs()));
        cycles(3);
        into_cycle(18.0);
        rst_n = 1'b1;
        mark  = edge_count;
        cycles(25);
    endtask

    // rst_n falls ns into cycle count, or 2 ns from now in cycle 0
    task automatic reset_in_cycle(int count, real ns);
        if (count == 0) begin
            reset_now(2.0);
        end else begin
            cycles(count - 1);
            @(posedge clk);
            reset_now(ns);
        end
    endtask

    task automatic check_reset();
        real ns;

        for (int count = 0; count <= 23; count++) begin
            for (int half = 0; half < 2; half++) begin
                ns = half == 1 ? 18.0 : 5.0;
                begin_case("reset_from_every_state",
                           $sformatf("rst_n falls %.1f ns into cycle %0d of the power-up", ns, count));
                restart_idle();
                drive_enable(1'b1, 18.0);
                reset_in_cycle(count, ns);
            end
        end

        for (int count = 0; count <= 10; count++) begin
            for (int half = 0; half < 2; half++) begin
                ns = half == 1 ? 18.0 : 5.0;
                begin_case("reset_from_every_state",
                           $sformatf("rst_n falls %.1f ns into cycle %0d of the power-down", ns, count));
                restart_idle();
                power_up_for(25);
                reset_in_cycle(count, ns);
            end
        end
    endtask

    // -----------------------------------------------------------------------
    // Clock stopped 12 cycles after enable falls
    // -----------------------------------------------------------------------

    task automatic stop_clock_after_fall();
        int busy;

        busy = 0;
        for (int count = 1; count <= STOP_CYCLES; count++) begin
            @(posedge clk);
            #SAMPLE_NS;
            if (outputs() !== 4'b0000)
                busy = count;
        end
        clock_running = 1'b0;
        if (busy + 1 > slowest_power_down)
            slowest_power_down = busy + 1;

        #STOPPED_NS;
        if (outputs() !== 4'b0000)
            fail("clock_stop_after_12_cycles",
                 $sformatf("bias, load, negr, ready %b with clk stopped %0d cycles after enable fell",
                           outputs(), STOP_CYCLES));

        clock_running = 1'b1;
        cycles(5);
    endtask

    task automatic check_clock_stop();
        for (int up = 1; up <= 22; up++) begin
            begin_case("clock_stop_after_12_cycles",
                       $sformatf("enable falls after %0d cycles up", up));
            restart_idle();
            power_up_for(up);
            stop_clock_after_fall();
        end

        for (int down = 1; down <= 9; down++) begin
            for (int up = 1; up <= 22; up += 3) begin
                begin_case("clock_stop_after_12_cycles",
                           $sformatf("enable high again %0d cycles into the power-down, low after %0d",
                                     down, up));
                restart_idle();
                power_up_for(25);
                cycles(down - 1);
                drive_enable(1'b1, 18.0);
                cycles(up - 1);
                drive_enable(1'b0, 18.0);
                stop_clock_after_fall();
            end
        end
    endtask

    // -----------------------------------------------------------------------
    // Enable rising while clk is high
    // -----------------------------------------------------------------------

    // From idle the clock gate can pass a runt pulse when enable rises with
    // clk high, so the synchroniser may capture one edge early. bias_en is
    // accepted at the second or third edge, and the counts that follow must
    // hold exactly.
    task automatic check_clock_high();
        int rise [4];
        logic [3:0] previous;
        logic [3:0] now;

        for (real ns = 1.5; ns < 12.5; ns += 3.0) begin
            begin_case("enable_with_clock_high", $sformatf("enable rises %.1f ns into the cycle", ns));
            restart_idle();
            reference_on = 1'b0;
            drive_enable(1'b1, ns);
            rise     = '{0, 0, 0, 0};
            previous = outputs();
            for (int count = 1; count <= 30; count++) begin
                @(posedge clk);
                #SAMPLE_NS;
                now = outputs();
                for (int bit_index = 0; bit_index < 4; bit_index++) begin
                    if (now[3 - bit_index] && !previous[3 - bit_index] && rise[bit_index] == 0)
                        rise[bit_index] = count;
                    if (!now[3 - bit_index] && previous[3 - bit_index])
                        fail("enable_with_clock_high",
                             $sformatf("cycle %0d: bias, load, negr, ready %b after %b",
                                       count, now, previous));
                end
                previous = now;
            end

            if (rise[0] != 2 && rise[0] != 3)
                fail("enable_with_clock_high", $sformatf("bias_en rose at cycle %0d", rise[0]));
            if (rise[1] != rise[0] + LOAD_ON_CYCLES || rise[2] != rise[1] + NEGR_ON_CYCLES
                    || rise[3] != rise[2] + READY_CYCLES)
                fail("enable_with_clock_high",
                     $sformatf("bias, load, negr, ready rose at cycles %0d, %0d, %0d, %0d",
                               rise[0], rise[1], rise[2], rise[3]));
            drive_enable(1'b0, 18.0);
            cycles(15);
        end
    endtask

    // -----------------------------------------------------------------------
    // Random enable and reset
    // -----------------------------------------------------------------------

    // Every change is made with clk low, away from the edges. A gap of zero
    // is a pulse inside one low half that no edge captures.
    task automatic check_random();
        int gap;

        for (int run = 0; run < 10; run++) begin
            begin_case("random_enable", $sformatf("run %0d from seed %0d", run, RANDOM_SEED));
            restart_idle();
            for (int change = 0; change < 40; change++) begin
                gap = draw(31);
                if (draw(20) == 0) begin
                    into_cycle(13.5 + draw(10));
                    rst_n = 1'b0;
                    #SAMPLE_NS;
                    if (outputs() !== 4'b0000)
                        fail("random_enable",
                             $sformatf("bias, load, negr, ready %b just after rst_n fell", outputs()));
                    cycles(draw(3));
                    into_cycle(18.0);
                    rst_n = 1'b1;
                end else if (gap == 0) begin
                    into_cycle(14.0);
                    enable = !enable;
                    #6.0;
                    enable = !enable;
                end else begin
                    cycles(gap - 1);
                    drive_enable(!enable, 13.5 + draw(10));
                end
            end
            drive_enable(1'b0, 18.0);
            cycles(15);
        end
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------

    initial begin
        int total;

        check_power_up();
        check_power_down();
        check_restart();
        check_reset();
        check_clock_stop();
        check_clock_high();
        check_random();
        restart_idle();

        total = 0;
        $display("%-28s %6s %7s", "check", "cases", "failed");
        for (int index = 0; index < CHECK_COUNT; index++) begin
            // The name is padded in a call of its own, because in the same
            // call Verilator 5.046 left-justifies the counts too
            $display("%s %6d %7d", $sformatf("%-28s", checks[index]), cases[index],
                     failed_cases[index]);
            total += failed_cases[index];
        end
        if (total != failures)
            $fatal(1, "logic_bench: a failure was counted under no listed check");
        $display("note: every enable low by cycle %0d after enable fell, in the slowest case",
                 slowest_power_down);
        $display("note: with clk stopped 8 cycles after enable fell from on, bias, load, negr, ready held at %b",
                 held_early);
        $display("note: while ready, the rejection was at most %.2f dB from settled", worst_ready_db);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
