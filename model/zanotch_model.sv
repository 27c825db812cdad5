// ---------------------------------------------------------------------------
// zanotch_model.sv -- real-number model of the Zanotch macro
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// The gain at each tone is the product of three block figures, each a
// complex number read from the parameter file:
//
//     gain = gm * share * load
//
// gm is the input stage's transconductance from the pad into an AC-grounded
// collector (A/V), share the part of Q1's current that reaches Q2 against the
// trap's admittance at the cascode node, and load the collector's
// transimpedance into the mixer input (Ohm). While the pair settles, share
// moves from its figure with the pair off to its figure with the pair on.

module zanotch_model #(
    parameter string PARAMS = "model/params_tt.txt"   // parameter file
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [6:0] cap_trim,
    input  logic [4:0] tail_trim,
    input  real        wanted_in,             // 5.2 GHz amplitude at the pad, V
    input  real        image_in,              // 3.5 GHz amplitude at the pad, V
    output real        wanted_out,            // 5.2 GHz amplitude at the mixer input, V
    output real        image_out,             // 3.5 GHz amplitude at the mixer input, V
    output logic       ready,
    output logic       bias_en,
    output logic       load_en,
    output logic       negr_en,
    output real        gain_db,               // present gain at 5.2 GHz, dB
    output real        rejection_db,          // present rejection, dB
    output real        settled_rejection_db   // rejection once settled, dB
);

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------

    // Tone 0 is the wanted tone. The image gain is the highest of tones 1
    // to 3, because the trap's impedance doubles from the centre of the
    // image window to its edges.
    localparam int  TONES       = 4;
    localparam int  FIGURES     = 4 * 2 * TONES + 4;
    localparam real STEP_NS     = 1.0;
    localparam real GAIN_FLOOR  = 1e-6;
    localparam real PI          = 3.14159265358979;

    // -----------------------------------------------------------------------
    // Sequencer
    // -----------------------------------------------------------------------

    sequencer logic_core (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (enable),
        .bias_en (bias_en),
        .load_en (load_en),
        .negr_en (negr_en),
        .ready   (ready)
    );

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------

    string names [FIGURES];
    real   values [FIGURES];
    bit    found [FIGURES];

    real gm_re [TONES], gm_im [TONES];
    real share_re [TONES], share_im [TONES];
    real share_off_re [TONES], share_off_im [TONES];
    real load_re [TONES], load_im [TONES];
    real tau_load_ns, tau_pair_ns;
    int  cap_code, tail_code;
    bit  loaded;

    // load_level follows vcc_sw and pair_level the pair's current, from 0 to 1
    logic tick;
    real  last_ns;
    real  load_level, pair_level;
    real  load_target, pair_target;

    function automatic int figure_index(input string name);
        for (int index = 0; index < FIGURES; index++)
            if (names[index] == name)
                return index;
        return -1;
    endfunction

    function automatic real figure(input string name);
        return values[figure_index(name)];
    endfunction

    // space, tab, line feed or carriage return
    function automatic bit is_space(input byte letter);
        return letter == 8'd32 || letter == 8'd9 || letter == 8'd10 || letter == 8'd13;
    endfunction

    function automatic bit is_digit(input byte letter);
        return letter >= "0" && letter <= "9";
    endfunction

    // digits with at most one point and one exponent, each signed
    function automatic bit is_number(input string token);
        int  digits, points, exponents;
        byte letter, previous;
        digits    = 0;
        points    = 0;
        exponents = 0;
        previous  = " ";
        for (int k = 0; k < token.len(); k++) begin
            letter = token[k];
            if (is_digit(letter))
                digits++;
            else if (letter == "." && points == 0 && exponents == 0)
                points++;
            else if ((letter == "e" || letter == "E") && exponents == 0 && digits > 0)
                exponents++;
            else if (!((letter == "+" || letter == "-")
                       && (k == 0 || previous == "e" || previous == "E")))
                return 1'b0;
            previous = letter;
        end
        return digits > 0 && (is_digit(previous) || previous == ".");
    endfunction

    // complex figure from magnitude and phase in degrees
    task automatic polar(input string name, output real re, output real im);
        real magnitude, phase;
        magnitude = figure({name, "_mag"});
        phase     = figure({name, "_deg"}) * PI / 180.0;
        re = magnitude * $cos(phase);
        im = magnitude * $sin(phase);
    endtask

    initial begin
        string tag [TONES];
        string block [4];
        int    file, number, index, words, start, stop, missing;
        string line, name, token;
        real   value;

        // figure names
        tag   = '{"5200", "3490", "3500", "3510"};
        block = '{"gm", "share", "share_off", "load"};
        index = 0;
        for (int b = 0; b < 4; b++)
            for (int t = 0; t < TONES; t++) begin
                names[index]     = {block[b], "_", tag[t], "_mag"};
                names[index + 1] = {block[b], "_", tag[t], "_deg"};
                index += 2;
            end
        names[index]     = "tau_load_ns";
        names[index + 1] = "tau_pair_ns";
        names[index + 2] = "cap_code";
        names[index + 3] = "tail_code";

        // name and value on each line, '#' to the end of a line ignored
        file = $fopen(PARAMS, "r");
        if (file == 0)
            $fatal(1, "zanotch_model: cannot open %s", PARAMS);
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            stop = line.len();
            for (int k = line.len() - 1; k >= 0; k--)
                if (line[k] == "#")
                    stop = k;

            words = 0;
            start = -1;
            name  = "";
            token = "";
            for (int k = 0; k <= stop; k++)
                if (k == stop || is_space(line[k])) begin
                    if (start >= 0) begin
                        if (words == 0)
                            name = line.substr(start, k - 1);
                        else if (words == 1)
                            token = line.substr(start, k - 1);
                        words++;
                    end
                    start = -1;
                end else if (start < 0)
                    start = k;

            if (words == 0)
                continue;
            if (words != 2 || !is_number(token))
                $fatal(1, "zanotch_model: %s:%0d: not a name and a number", PARAMS, number);
            void'($sscanf(token, "%f", value));
            index = figure_index(name);
            if (index >= 0) begin
                values[index] = value;
                found[index]  = 1'b1;
            end
        end
        $fclose(file);

        missing = 0;
        for (int k = 0; k < FIGURES; k++)
            if (!found[k]) begin
                $display("zanotch_model: %s lacks %s", PARAMS, names[k]);
                missing++;
            end
        if (missing > 0)
            $fatal(1, "zanotch_model: %0d parameters missing from %s", missing, PARAMS);

        // block figures
        for (int t = 0; t < TONES; t++) begin
            polar({"gm_", tag[t]}, gm_re[t], gm_im[t]);
            polar({"share_", tag[t]}, share_re[t], share_im[t]);
            polar({"share_off_", tag[t]}, share_off_re[t], share_off_im[t]);
            polar({"load_", tag[t]}, load_re[t], load_im[t]);
        end
        tau_load_ns = figure("tau_load_ns");
        tau_pair_ns = figure("tau_pair_ns");
        cap_code    = int'(figure("cap_code"));
        tail_code   = int'(figure("tail_code"));
        if (tau_load_ns <= 0.0 || tau_pair_ns <= 0.0)
            $fatal(1, "zanotch_model: %s: time constants must be positive", PARAMS);

        last_ns     = $realtime;
        load_level  = 0.0;
        pair_level  = 0.0;
        load_target = 0.0;
        pair_target = 0.0;
        loaded      = 1'b1;
    end

    // The figures hold at the trimmed codes only
    always @(posedge bias_en)
        if (cap_trim !== 7'(cap_code) || tail_trim !== 5'(tail_code))
            $warning("zanotch_model: trim %0d, %0d differs from the codes %0d, %0d of %s",
                     cap_trim, tail_trim, cap_code, tail_code, PARAMS);

    // -----------------------------------------------------------------------
    // Gain
    // -----------------------------------------------------------------------

    // magnitude of gm * share * load at one tone, share taken between its
    // figures with the pair off (level 0) and on (level 1)
    function automatic real tone_gain(input int t, input real pair);
        real node_re, node_im, first_re, first_im;
        node_re  = share_off_re[t] + pair * (share_re[t] - share_off_re[t]);
        node_im  = share_off_im[t] + pair * (share_im[t] - share_off_im[t]);
        first_re = gm_re[t] * node_re - gm_im[t] * node_im;
        first_im = gm_re[t] * node_im + gm_im[t] * node_re;
        return $sqrt((first_re * load_re[t] - first_im * load_im[t]) ** 2
                   + (first_re * load_im[t] + first_im * load_re[t]) ** 2);
    endfunction

    function automatic real image_gain(input real pair);
        real highest;
        highest = 0.0;
        for (int t = 1; t < TONES; t++)
            if (tone_gain(t, pair) > highest)
                highest = tone_gain(t, pair);
        return highest;
    endfunction

    // -----------------------------------------------------------------------
    // Settling
    // -----------------------------------------------------------------------

    // Each level takes a first-order step toward its enable. The step is
    // exact for enables that change only at evaluation times, and every
    // enable edge is one.
    initial begin
        tick = 1'b0;
        forever #(STEP_NS) tick = !tick;
    end

    always @(tick or bias_en or load_en or negr_en or wanted_in or image_in) begin
        real now_ns, wanted, image, present;

        if (loaded) begin
            now_ns      = $realtime;
            load_level  = load_target + (load_level - load_target) * $exp(-(now_ns - last_ns) / tau_load_ns);
            pair_level  = pair_target + (pair_level - pair_target) * $exp(-(now_ns - last_ns) / tau_pair_ns);
            last_ns     = now_ns;
            load_target = (load_en === 1'b1) ? 1.0 : 0.0;
            pair_target = (negr_en === 1'b1) ? 1.0 : 0.0;

            wanted = tone_gain(0, pair_level);
            image  = image_gain(pair_level);
            settled_rejection_db = 20.0 * $log10(tone_gain(0, 1.0) / image_gain(1.0));

            // gain with the load supply still down reads GAIN_FLOOR
            present = wanted * load_level;
            if (present < GAIN_FLOOR)
                present = GAIN_FLOOR;

            if (bias_en === 1'b1) begin
                wanted_out   = wanted_in * wanted * load_level;
                image_out    = image_in * image * load_level;
                gain_db      = 20.0 * $log10(present);
                rejection_db = 20.0 * $log10(wanted / image);
            end else begin
                wanted_out   = 0.0;
                image_out    = 0.0;
                gain_db      = 0.0;
                rejection_db = 0.0;
            end
        end
    end

endmodule
