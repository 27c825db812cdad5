// ---------------------------------------------------------------------------
// zanotch_model.sv -- real-number model of the Zanotch macro
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// The gain at each tone is the product of three block figures:
//
//     gain = gm * share * load,    share = pass * Zt / (Zt + node)
//
// gm is the input stage's transconductance from the pad into an AC-grounded
// collector (A/V), node the cascode node's impedance without the trap and
// pass the part of a current into that node that reaches Q2's collector,
// and load the collector's transimpedance into the mixer input (Ohm), each
// interpolated over both bands. The trap Zt is C_a, the bank's series
// resistance and capacitance at the applied cap code, and the coil with the
// pair at the applied tail code. The coil and pair figure is read at grid
// cap codes and taken between them by the bank's capacitance. While the
// pair settles, share moves from its value with the pair off to its value
// with the pair on.

module zanotch_model #(
    parameter string PARAMS = "model/params_tt.txt"   // parameter file
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [6:0] cap_trim,
    input  logic [4:0] tail_trim,
    input  logic [7:0] channel,               // 802.11a channel, 0 for channel 40
    input  real        wanted_in,             // wanted tone amplitude at the pad, V
    input  real        image_in,              // image tone amplitude at the pad, V
    output real        wanted_out,            // wanted tone amplitude at the mixer input, V
    output real        image_out,             // image tone amplitude at the mixer input, V
    output logic       ready,
    output logic       bias_en,
    output logic       load_en,
    output logic       negr_en,
    output real        gain_db,               // present gain at the wanted tone, dB
    output real        rejection_db,          // present rejection, dB
    output real        settled_rejection_db   // rejection once settled, dB
);

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------

    // The image gain is the highest across the image window, 1 MHz apart.
    localparam int  DEFAULT_CHANNEL = 40;
    localparam real IMAGE_OFFSET_HZ = 1.7e9;
    localparam int  WINDOW          = 21;
    localparam real WINDOW_STEP_HZ  = 1e6;
    localparam int  CODES           = 128;
    localparam int  TAILS           = 33;       // tail code 32 is the pair off
    localparam int  GRID_MAX        = 16;
    localparam int  BAND_MAX        = 64;
    localparam int  CORE_POINTS     = 6;        // three in each band
    localparam int  WORDS_MAX       = 16;
    localparam real STEP_NS         = 1.0;
    localparam real SETTLED         = 1e-9;
    localparam real GAIN_FLOOR      = 1e-6;
    localparam real PI              = 3.14159265358979;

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

    real band_hz [BAND_MAX];
    real band_value [BAND_MAX * 8];             // gm, node, pass, load, re and im
    int  bands;
    real band_gap_hz;

    real bank_ohm [CODES], bank_pf [CODES];
    bit  bank_found [CODES];

    int  grid_code [GRID_MAX];
    int  grids;
    real core_hz [CORE_POINTS];
    // indexed (grid * TAILS + tail) * CORE_POINTS + point
    real core_re [GRID_MAX * TAILS * CORE_POINTS];
    real core_im [GRID_MAX * TAILS * CORE_POINTS];
    bit  core_found [GRID_MAX * TAILS];

    real ca_pf, tau_load_ns, tau_pair_ns;
    int  cap_code, tail_code;
    bit  loaded;

    // load_level follows vcc_sw and pair_level the pair's current, from 0 to 1
    logic tick;
    real  last_ns;
    real  load_level, pair_level;
    real  load_target, pair_target;

    // gain at the wanted tone (0) and across the image window, pair on and off
    real on_re [WINDOW + 1], on_im [WINDOW + 1];
    real off_re [WINDOW + 1], off_im [WINDOW + 1];
    int  shown_cap, shown_tail, shown_channel;
    real shown_level, shown_wanted, shown_image;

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

    function automatic int grid_index(input int code);
        for (int g = 0; g < grids; g++)
            if (grid_code[g] == code)
                return g;
        return -1;
    endfunction

    initial begin
        int    file, number, words, start, stop, count, index, tail, code;
        string line, name, token;
        real   value [WORDS_MAX];
        bit    have_cap, have_tail, have_load, have_pair, have_ca, have_core_hz;

        have_cap     = 1'b0;
        have_tail    = 1'b0;
        have_load    = 1'b0;
        have_pair    = 1'b0;
        have_ca      = 1'b0;
        have_core_hz = 1'b0;
        bands        = 0;
        grids        = 0;

        // a name and its numbers on each line, '#' to the end of a line ignored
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
            for (int k = 0; k <= stop; k++)
                if (k == stop || is_space(line[k])) begin
                    if (start >= 0) begin
                        token = line.substr(start, k - 1);
                        if (words == 0)
                            name = token;
                        else if (words >= WORDS_MAX)
                            $fatal(1, "zanotch_model: %s:%0d: too many words", PARAMS, number);
                        else if (!is_number(token))
                            $fatal(1, "zanotch_model: %s:%0d: %s is not a number", PARAMS, number, token);
                        else
                            void'($sscanf(token, "%f", value[words]));
                        words++;
                    end
                    start = -1;
                end else if (start < 0)
                    start = k;

            if (words == 0)
                continue;
            count = words - 1;

            if (name == "cap_code" || name == "tail_code" || name == "tau_load_ns"
                || name == "tau_pair_ns" || name == "trap_ca_pf") begin
                if (count != 1)
                    $fatal(1, "zanotch_model: %s:%0d: %s takes one number", PARAMS, number, name);
                if (name == "cap_code") begin
                    cap_code = int'(value[1]);
                    have_cap = 1'b1;
                end else if (name == "tail_code") begin
                    tail_code = int'(value[1]);
                    have_tail = 1'b1;
                end else if (name == "tau_load_ns") begin
                    tau_load_ns = value[1];
                    have_load   = 1'b1;
                end else if (name == "tau_pair_ns") begin
                    tau_pair_ns = value[1];
                    have_pair   = 1'b1;
                end else begin
                    ca_pf   = value[1];
                    have_ca = 1'b1;
                end
            end else if (name == "core_hz") begin
                if (count != CORE_POINTS)
                    $fatal(1, "zanotch_model: %s:%0d: core_hz takes %0d numbers", PARAMS, number, CORE_POINTS);
                for (int k = 0; k < CORE_POINTS; k++)
                    core_hz[k] = value[k + 1];
                have_core_hz = 1'b1;
            end else if (name == "band") begin
                if (count != 9 || bands >= BAND_MAX)
                    $fatal(1, "zanotch_model: %s:%0d: not a band row", PARAMS, number);
                if (bands > 0 && value[1] <= band_hz[bands - 1])
                    $fatal(1, "zanotch_model: %s:%0d: band rows must rise in frequency", PARAMS, number);
                band_hz[bands] = value[1];
                for (int k = 0; k < 8; k++)
                    band_value[bands * 8 + k] = value[k + 2];
                bands++;
            end else if (name == "bank") begin
                code = int'(value[1]);
                if (count != 3 || code < 0 || code >= CODES || value[3] <= 0.0)
                    $fatal(1, "zanotch_model: %s:%0d: not a bank row", PARAMS, number);
                bank_ohm[code]   = value[2];
                bank_pf[code]    = value[3];
                bank_found[code] = 1'b1;
            end else if (name == "core") begin
                code = int'(value[1]);
                tail = int'(value[2]);
                if (count != 2 + 2 * CORE_POINTS || code < 0 || code >= CODES || tail < 0 || tail >= TAILS)
                    $fatal(1, "zanotch_model: %s:%0d: not a core row", PARAMS, number);
                index = grid_index(code);
                if (index < 0) begin
                    if (grids >= GRID_MAX || (grids > 0 && code < grid_code[grids - 1]))
                        $fatal(1, "zanotch_model: %s:%0d: core codes must rise, at most %0d", PARAMS, number, GRID_MAX);
                    index = grids;
                    grid_code[grids] = code;
                    grids++;
                end
                for (int k = 0; k < CORE_POINTS; k++) begin
                    core_re[(index * TAILS + tail) * CORE_POINTS + k] = value[3 + 2 * k];
                    core_im[(index * TAILS + tail) * CORE_POINTS + k] = value[4 + 2 * k];
                end
                core_found[index * TAILS + tail] = 1'b1;
            end else
                $fatal(1, "zanotch_model: %s:%0d: unknown name %s", PARAMS, number, name);
        end
        $fclose(file);

        // every figure present
        if (!(have_cap && have_tail && have_load && have_pair && have_ca && have_core_hz))
            $fatal(1, "zanotch_model: %s lacks a scalar figure or core_hz", PARAMS);
        for (int k = 0; k < CODES; k++)
            if (!bank_found[k])
                $fatal(1, "zanotch_model: %s lacks bank code %0d", PARAMS, k);
        if (grids < 2 || grid_code[0] != 0 || grid_code[grids - 1] != CODES - 1)
            $fatal(1, "zanotch_model: %s: core codes must span 0 to %0d", PARAMS, CODES - 1);
        for (int g = 0; g < grids; g++)
            for (int t = 0; t < TAILS; t++)
                if (!core_found[g * TAILS + t])
                    $fatal(1, "zanotch_model: %s lacks core code %0d tail %0d", PARAMS, grid_code[g], t);
        if (bands < 4)
            $fatal(1, "zanotch_model: %s holds too few band rows", PARAMS);
        if (tau_load_ns <= 0.0 || tau_pair_ns <= 0.0 || ca_pf <= 0.0)
            $fatal(1, "zanotch_model: %s: time constants and C_a must be positive", PARAMS);

        // rows further apart than twice the finest step lie in different bands
        band_gap_hz = band_hz[1] - band_hz[0];
        for (int k = 1; k < bands; k++)
            if (band_hz[k] - band_hz[k - 1] < band_gap_hz)
                band_gap_hz = band_hz[k] - band_hz[k - 1];
        band_gap_hz = 2.0 * band_gap_hz;

        last_ns       = $realtime;
        load_level    = 0.0;
        pair_level    = 0.0;
        load_target   = 0.0;
        pair_target   = 0.0;
        shown_cap     = -1;
        shown_tail    = -1;
        shown_channel = -1;
        loaded        = 1'b1;
    end

    // -----------------------------------------------------------------------
    // Complex arithmetic
    // -----------------------------------------------------------------------

    task automatic multiply(input real a_re, a_im, b_re, b_im, output real re, im);
        re = a_re * b_re - a_im * b_im;
        im = a_re * b_im + a_im * b_re;
    endtask

    task automatic divide(input real a_re, a_im, b_re, b_im, output real re, im);
        real size;
        size = b_re * b_re + b_im * b_im;
        re = (a_re * b_re + a_im * b_im) / size;
        im = (a_im * b_re - a_re * b_im) / size;
    endtask

    // -----------------------------------------------------------------------
    // Block figures at one frequency
    // -----------------------------------------------------------------------

    // band figure k (0 gm, 1 node, 2 pass, 3 load), linear between rows
    task automatic band_at(input real hz, input int k, output real re, im);
        int  row, low, high;
        real part;
        row = -1;
        for (int r = 0; r + 1 < bands; r++)
            if (hz >= band_hz[r] && hz <= band_hz[r + 1] && band_hz[r + 1] - band_hz[r] < band_gap_hz)
                row = r;
        if (row < 0)
            $fatal(1, "zanotch_model: %.6g Hz lies outside the bands of %s", hz, PARAMS);
        part = (hz - band_hz[row]) / (band_hz[row + 1] - band_hz[row]);
        low  = row * 8 + 2 * k;
        high = low + 8;
        re = band_value[low] + part * (band_value[high] - band_value[low]);
        im = band_value[low + 1] + part * (band_value[high + 1] - band_value[low + 1]);
    endtask

    // coil and pair at one grid code, quadratic through the band's three points
    task automatic core_at(input real hz, input int g, input int tail, output real re, im);
        int  first, base;
        real x0, x1, x2, w0, w1, w2;
        first = (hz < (core_hz[2] + core_hz[3]) / 2.0) ? 0 : 3;
        x0 = core_hz[first];
        x1 = core_hz[first + 1];
        x2 = core_hz[first + 2];
        w0 = (hz - x1) * (hz - x2) / ((x0 - x1) * (x0 - x2));
        w1 = (hz - x0) * (hz - x2) / ((x1 - x0) * (x1 - x2));
        w2 = (hz - x0) * (hz - x1) / ((x2 - x0) * (x2 - x1));
        base = (g * TAILS + tail) * CORE_POINTS + first;
        re = w0 * core_re[base] + w1 * core_re[base + 1] + w2 * core_re[base + 2];
        im = w0 * core_im[base] + w1 * core_im[base + 1] + w2 * core_im[base + 2];
    endtask

    // trap impedance at the applied codes
    task automatic trap_at(input real hz, input int cap, input int tail, output real re, im);
        int  g;
        real part, low_re, low_im, high_re, high_im, omega;
        g = 0;
        while (g + 2 < grids && grid_code[g + 1] <= cap)
            g++;
        part = (bank_pf[cap] - bank_pf[grid_code[g]]) / (bank_pf[grid_code[g + 1]] - bank_pf[grid_code[g]]);
        core_at(hz, g, tail, low_re, low_im);
        core_at(hz, g + 1, tail, high_re, high_im);
        omega = 2.0 * PI * hz;
        re = low_re + part * (high_re - low_re) + bank_ohm[cap];
        im = low_im + part * (high_im - low_im)
           - 1.0 / (omega * bank_pf[cap] * 1e-12) - 1.0 / (omega * ca_pf * 1e-12);
    endtask

    // gm * share * load at one frequency
    task automatic gain_at(input real hz, input int cap, input int tail, output real re, im);
        real gm_re, gm_im, node_re, node_im, pass_re, pass_im, load_re, load_im;
        real trap_re, trap_im, share_re, share_im, a_re, a_im;
        band_at(hz, 0, gm_re, gm_im);
        band_at(hz, 1, node_re, node_im);
        band_at(hz, 2, pass_re, pass_im);
        band_at(hz, 3, load_re, load_im);
        trap_at(hz, cap, tail, trap_re, trap_im);
        divide(trap_re, trap_im, trap_re + node_re, trap_im + node_im, a_re, a_im);
        multiply(pass_re, pass_im, a_re, a_im, share_re, share_im);
        multiply(gm_re, gm_im, share_re, share_im, a_re, a_im);
        multiply(a_re, a_im, load_re, load_im, re, im);
    endtask

    // magnitude at point k with the pair at level pair (0 off, 1 on)
    function automatic real tone_gain(input int k, input real pair);
        return $sqrt((off_re[k] + pair * (on_re[k] - off_re[k])) ** 2
                   + (off_im[k] + pair * (on_im[k] - off_im[k])) ** 2);
    endfunction

    function automatic real image_gain(input real pair);
        real highest;
        highest = 0.0;
        for (int k = 1; k <= WINDOW; k++)
            if (tone_gain(k, pair) > highest)
                highest = tone_gain(k, pair);
        return highest;
    endfunction

    // gains at the wanted tone and across the image window, for the codes
    // and the channel now applied
    task automatic update_gains();
        int  cap, tail, chosen;
        real wanted_hz, image_hz, hz, re, im;
        cap    = $isunknown(cap_trim) ? 0 : int'(cap_trim);
        tail   = $isunknown(tail_trim) ? 0 : int'(tail_trim);
        chosen = ($isunknown(channel) || channel == 8'd0) ? DEFAULT_CHANNEL : int'(channel);
        if (cap == shown_cap && tail == shown_tail && chosen == shown_channel)
            return;
        wanted_hz = 5e9 + 5e6 * chosen;
        image_hz  = wanted_hz - IMAGE_OFFSET_HZ;
        for (int k = 0; k <= WINDOW; k++) begin
            hz = (k == 0) ? wanted_hz : image_hz + (k - 1 - WINDOW / 2) * WINDOW_STEP_HZ;
            gain_at(hz, cap, tail, re, im);
            on_re[k] = re;
            on_im[k] = im;
            gain_at(hz, cap, TAILS - 1, re, im);
            off_re[k] = re;
            off_im[k] = im;
        end
        shown_cap     = cap;
        shown_tail    = tail;
        shown_channel = chosen;
        shown_level   = -1.0;
        settled_rejection_db = 20.0 * $log10(tone_gain(0, 1.0) / image_gain(1.0));
    endtask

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

    always @(tick or bias_en or load_en or negr_en or wanted_in or image_in
             or cap_trim or tail_trim or channel) begin
        real now_ns, wanted, image, present;

        if (loaded) begin
            update_gains();
            now_ns      = $realtime;
            load_level  = load_target + (load_level - load_target) * $exp(-(now_ns - last_ns) / tau_load_ns);
            pair_level  = pair_target + (pair_level - pair_target) * $exp(-(now_ns - last_ns) / tau_pair_ns);
            last_ns     = now_ns;

            // A level within SETTLED of its target is taken as there, so
            // the image window is evaluated again only while the pair moves.
            if (load_level - load_target < SETTLED && load_target - load_level < SETTLED)
                load_level = load_target;
            if (pair_level - pair_target < SETTLED && pair_target - pair_level < SETTLED)
                pair_level = pair_target;
            load_target = (load_en === 1'b1) ? 1.0 : 0.0;
            pair_target = (negr_en === 1'b1) ? 1.0 : 0.0;

            if (pair_level != shown_level) begin
                shown_wanted = tone_gain(0, pair_level);
                shown_image  = image_gain(pair_level);
                shown_level  = pair_level;
            end
            wanted = shown_wanted;
            image  = shown_image;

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
