// Bench lane model of the receive die

module ottra_lane_model (
    input  logic              tx_clk,
    input  logic [17*8-1:0]   tx_d,
    input  logic [16:0]       tx_en,
    input  logic              clk_en,

    input  logic [17*15-1:0]  eq,
    input  logic [17*128-1:0] dsk,
    input  logic [127:0]      qd,
    input  logic [16:0]       en,
    input  logic [16:0]       rstb,

    output logic [16:0]       rx_clk,
    output logic [16:0]       rx_clkx,
    output logic [17*8-1:0]   rx_d,
    output logic [17*8-1:0]   rx_e,
    output logic [16:0]       pd,
    output logic [16:0]       pairing
);

    localparam int LANES = 17;
    localparam int MAX_SAMPLES = 4096;
    localparam int BIT_DEPTH = 1024;
    localparam int EDGE_DEPTH = 64;

    // The serialiser launches bit 0 of a word this long after the ck250 edge that takes it.
    localparam longint SERIALISER_FS = 3_610_000;

    // Divider clock to output
    localparam longint DIVIDER_FS = 80_000;

    // Setup and hold that the logic must leave around a demultiplexer output change
    localparam longint SETUP_HOLD_FS = 300_000;

    // Tables
    int     codes, samples_per_ui, span_ui;
    int     pulse [16][MAX_SAMPLES];
    int     reach_pulse [16][MAX_SAMPLES];
    int     base_uv [16];
    longint dsk_fs [129];
    longint qd_fs [129];
    longint replica_fs [129];
    longint ui_fs, arrival_fs, pairing_margin_fs;
    real    tempco_ppm, table_temp_c, noise_uv;
    longint skew_fs [LANES];
    int     offset_uv [LANES][4];
    real    lane_noise_uv [LANES];
    bit     loaded;

    // Demultiplexer outputs change this long after their own chain's clock rises
    longint output_early_fs;
    longint output_late_fs;

    // Bench controls
    real    temp_c;
    bit     beyond_reach [LANES];
    int     wake_drop [LANES];
    int     start_skip_data [LANES];
    int     start_skip_cross [LANES];
    bit     random_start;
    longint qd_extra_fs;

    // Transmitted bits and forwarded-clock cycles
    bit     tx_bits [LANES][BIT_DEPTH];
    bit     clock_on [BIT_DEPTH];
    longint first_word_fs;
    longint tx_word;
    bit     started;

    // Codes seen by the lines
    int     dsk_code [LANES];
    int     eq_code [LANES];
    int     qd_code;
    int     bad_codes;

    // Lane state
    longint unsigned rng [LANES];
    int     absent [LANES];
    int     drop_left [LANES];
    bit [1:0] gate [LANES];
    bit     passes [LANES];
    bit     in_reset [LANES];
    int     skip_data [LANES];
    int     skip_cross [LANES];
    int     count_data [LANES];
    int     count_cross [LANES];
    bit     d0_prev [LANES];
    bit     d1_prev [LANES];
    bit [3:0] hist_d0 [LANES];
    bit [3:0] hist_d1 [LANES];
    bit [3:0] hist_e0 [LANES];
    bit [3:0] hist_e1 [LANES];
    bit     edge_value [LANES][2][EDGE_DEPTH];
    longint edge_tag [LANES][2][EDGE_DEPTH];
    longint ckd_fs [LANES];
    int     clock_due [LANES];
    int     cross_clock_due [LANES];
    bit     even_due [LANES];
    bit     odd_due [LANES];
    bit [3:0] even_next [LANES];
    bit [3:0] odd_next [LANES];
    bit [3:0] edge_even_next [LANES];
    bit [3:0] edge_odd_next [LANES];

    // Outputs before interleaving
    logic [3:0] rxd_even [LANES];
    logic [3:0] rxd_odd [LANES];
    logic [3:0] rxe_even [LANES];
    logic [3:0] rxe_odd [LANES];
    logic       rxclk_q [LANES];
    logic       rxclkx_q [LANES];
    logic       pd_q [LANES];
    logic       pairing_q [LANES];

    // Interleave the demultiplexer outputs
    for (genvar p = 0; p < LANES; p++) begin : g_out
        for (genvar i = 0; i < 4; i++) begin : g_bit
            assign rx_d[8*p + 2*i]     = rxd_even[p][i];
            assign rx_d[8*p + 2*i + 1] = rxd_odd[p][i];
            assign rx_e[8*p + 2*i]     = rxe_even[p][i];
            assign rx_e[8*p + 2*i + 1] = rxe_odd[p][i];
        end
        assign rx_clk[p]  = rxclk_q[p];
        assign rx_clkx[p] = rxclkx_q[p];
        assign pd[p]      = pd_q[p];
        assign pairing[p] = pairing_q[p];
    end

    // Decode the thermometer codes
    always @(dsk or eq or qd) begin
        for (int p = 0; p < LANES; p++) begin
            logic [127:0] line;
            logic [14:0] units;
            line = dsk[128*p +: 128];
            units = eq[15*p +: 15];
            dsk_code[p] = $countones(line);
            eq_code[p] = $countones(units);
            if ((line & (line + 128'd1)) != 0 || (units & (units + 15'd1)) != 0) bad_codes++;
        end
        qd_code = $countones(qd);
        if ((qd & (qd + 128'd1)) != 0) bad_codes++;
    end

    // Table reading

    function automatic bit split_words(string line, ref string words[$]);
        string word;
        word = "";
        words.delete();
        for (int i = 0; i < line.len(); i++) begin
            byte c;
            c = line.getc(i);
            if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else begin
                word = {word, string'(c)};
            end
        end
        if (word.len() > 0) words.push_back(word);
        return words.size() > 0;
    endfunction

    function automatic bit parse_integer(string word, output longint value);
        longint sign;
        int first;
        sign = 1;
        first = 0;
        value = 0;
        if (word.len() == 0) return 0;
        if (word.getc(0) == "-" || word.getc(0) == "+") begin
            if (word.getc(0) == "-") sign = -1;
            first = 1;
        end
        if (first >= word.len()) return 0;
        for (int i = first; i < word.len(); i++) begin
            byte c;
            c = word.getc(i);
            if (c < "0" || c > "9") return 0;
            value = value * 10 + longint'(c - "0");
        end
        value = value * sign;
        return 1;
    endfunction

    // Read the data lines of a table file, each as a list of words
    task automatic read_lines(input string path, ref string rows[$]);
        int fd;
        string line;
        bit in_data;
        rows.delete();
        in_data = 0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "lane model: cannot open %s", path);
        while ($fgets(line, fd) > 0) begin
            string words[$];
            if (line.len() > 0 && line.getc(0) == "#") begin
                if (in_data) $fatal(1, "lane model: %s has a comment after its data", path);
                continue;
            end
            if (!split_words(line, words)) continue;
            in_data = 1;
            rows.push_back(line);
        end
        $fclose(fd);
        if (rows.size() == 0) $fatal(1, "lane model: %s holds no data", path);
    endtask

    task automatic integers(input string path, input string line, input int count, ref longint values[$]);
        string words[$];
        void'(split_words(line, words));
        values.delete();
        if (words.size() != count)
            $fatal(1, "lane model: %s has a line of %0d values where %0d are due, starting %s", path, words.size(), count,
                   line.len() > 40 ? line.substr(0, 39) : line);
        foreach (words[i]) begin
            longint value;
            if (!parse_integer(words[i], value))
                $fatal(1, "lane model: %s has a value that is not an integer: %s", path, words[i]);
            values.push_back(value);
        end
    endtask

    task automatic read_pulse(input string path);
        string rows[$];
        longint values[$];
        read_lines(path, rows);
        integers(path, rows[0], 3, values);
        codes = int'(values[0]);
        samples_per_ui = int'(values[1]);
        span_ui = int'(values[2]);
        if (codes != 16) $fatal(1, "lane model: %s has %0d codes, not 16", path, codes);
        if (samples_per_ui < 1 || span_ui < 2 || samples_per_ui * span_ui > MAX_SAMPLES)
            $fatal(1, "lane model: %s has a grid of %0d samples a UI over %0d UI", path, samples_per_ui, span_ui);
        if (rows.size() != codes + 1) $fatal(1, "lane model: %s has %0d code lines, not %0d", path, rows.size() - 1, codes);
        for (int code = 0; code < codes; code++) begin
            integers(path, rows[code + 1], 2 + samples_per_ui * span_ui, values);
            if (values[0] != code) $fatal(1, "lane model: %s has code %0d where %0d is due", path, values[0], code);
            base_uv[code] = int'(values[1]);
            for (int k = 0; k < samples_per_ui * span_ui; k++) pulse[code][k] = int'(values[k + 2]);
        end
    endtask

    task automatic read_delay(input string path);
        string rows[$];
        longint values[$];
        read_lines(path, rows);
        integers(path, rows[0], 1, values);
        if (values[0] != 129) $fatal(1, "lane model: %s gives %0d codes, not 129", path, values[0]);
        if (rows.size() != 130) $fatal(1, "lane model: %s has %0d code lines, not 129", path, rows.size() - 1);
        for (int code = 0; code <= 128; code++) begin
            integers(path, rows[code + 1], 4, values);
            if (values[0] != code) $fatal(1, "lane model: %s has code %0d where %0d is due", path, values[0], code);
            dsk_fs[code] = values[1];
            qd_fs[code] = values[2];
            replica_fs[code] = values[3];
        end
    endtask

    task automatic read_clock(input string path);
        string rows[$];
        string keys[6];
        bit found[6];
        longint value[6];
        keys = '{"ui_fs", "clock_arrival_fs", "tempco_ppm_per_k", "temp_c", "pairing_margin_fs", "noise_uv"};
        found = '{default: 0};
        read_lines(path, rows);
        foreach (rows[r]) begin
            string words[$];
            int which;
            void'(split_words(rows[r], words));
            if (words.size() != 2) $fatal(1, "lane model: %s needs a key and a value: %s", path, rows[r]);
            which = -1;
            foreach (keys[k]) if (keys[k] == words[0]) which = k;
            if (which < 0 || found[which]) $fatal(1, "lane model: %s has an unknown or repeated key %s", path, words[0]);
            if (!parse_integer(words[1], value[which]))
                $fatal(1, "lane model: %s has a value that is not an integer: %s", path, words[1]);
            found[which] = 1;
        end
        foreach (keys[k]) if (!found[k]) $fatal(1, "lane model: %s lacks %s", path, keys[k]);
        ui_fs = value[0];
        arrival_fs = value[1];
        tempco_ppm = real'(value[2]);
        table_temp_c = real'(value[3]);
        pairing_margin_fs = value[4];
        noise_uv = real'(value[5]);
        if (ui_fs <= 0) $fatal(1, "lane model: %s gives a UI of %0d fs", path, ui_fs);
    endtask

    task automatic read_lanes(input string path);
        string rows[$];
        longint values[$];
        read_lines(path, rows);
        if (rows.size() != LANES) $fatal(1, "lane model: %s has %0d lanes, not %0d", path, rows.size(), LANES);
        for (int p = 0; p < LANES; p++) begin
            integers(path, rows[p], 7, values);
            if (values[0] != p) $fatal(1, "lane model: %s has lane %0d where %0d is due", path, values[0], p);
            skew_fs[p] = values[1];
            for (int s = 0; s < 4; s++) offset_uv[p][s] = int'(values[2 + s]);
            lane_noise_uv[p] = real'(values[6]);
        end
    endtask

    task automatic load(input string folder);
        read_pulse({folder, "/pulse.tab"});
        read_delay({folder, "/delay.tab"});
        read_clock({folder, "/clock.tab"});
        read_lanes({folder, "/lanes.tab"});
        temp_c = table_temp_c;
        make_reach_pulse();
        loaded = 1;
        $display("lane model: tables from %s, %0d samples a UI over %0d UI, %0.1f C", folder, samples_per_ui,
                 span_ui, table_temp_c);
    endtask

    // Replace the lane skews from a list of 17 integers in fs
    task automatic override_skews(input string list);
        string words[$];
        string text;
        text = list;
        for (int i = 0; i < text.len(); i++) if (text.getc(i) == ",") text.putc(i, " ");
        void'(split_words(text, words));
        if (words.size() != LANES) $fatal(1, "lane model: +lane_skews has %0d values, not %0d", words.size(), LANES);
        foreach (words[p]) begin
            longint value;
            if (!parse_integer(words[p], value)) $fatal(1, "lane model: +lane_skews has a bad value %s", words[p]);
            skew_fs[p] = value;
        end
    endtask

    // Set the demultiplexer output window from two integers in ps
    task automatic override_window(input string list);
        string words[$];
        string text;
        longint early, late;
        text = list;
        for (int i = 0; i < text.len(); i++) if (text.getc(i) == ",") text.putc(i, " ");
        void'(split_words(text, words));
        if (words.size() != 2 || !parse_integer(words[0], early) || !parse_integer(words[1], late) || early < 0
            || late < early)
            $fatal(1, "lane model: +output_window_ps needs two times in ps, the earlier first: %s", list);
        output_early_fs = early * 1000;
        output_late_fs = late * 1000;
    endtask

    // A lane beyond the equaliser's reach sees its channel through a further pole of four UI.
    function automatic void make_reach_pulse();
        real alpha, state;
        alpha = 1.0 / (4.0 * samples_per_ui);
        for (int code = 0; code < codes; code++) begin
            state = 0.0;
            for (int k = 0; k < samples_per_ui * span_ui; k++) begin
                state = state + alpha * (real'(pulse[code][k]) - state);
                reach_pulse[code][k] = int'(state);
            end
        end
    endfunction

    // Noise and waves

    function automatic real uniform(int p);
        longint unsigned x;
        x = rng[p];
        x = x ^ (x << 13);
        x = x ^ (x >> 7);
        x = x ^ (x << 17);
        rng[p] = x;
        return (real'(x >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss(int p);
        real u1, u2;
        u1 = uniform(p);
        u2 = uniform(p);
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    task automatic seed(input int value);
        for (int p = 0; p < LANES; p++) begin
            rng[p] = 64'h9E3779B97F4A7C15 * longint'(value * 131 + p + 1) + 64'h2545F4914F6CDD1D;
            if (rng[p] == 0) rng[p] = 1;
            void'(uniform(p));
        end
    endtask

    function automatic int choice(int p, int range);
        return int'(uniform(p) * range) % range;
    endfunction

    function automatic real delay_scale();
        return 1.0 + tempco_ppm * 1.0e-6 * (temp_c - table_temp_c);
    endfunction

    function automatic bit bit_at(int p, longint n);
        if (n < 0) return 1'b1;
        return tx_bits[p][n % BIT_DEPTH];
    endfunction

    // Combiner output of lane p at an absolute time, in uV
    function automatic real wave(int p, longint t);
        longint since, newest;
        real sum;
        int code;
        code = eq_code[p];
        sum = real'(base_uv[code]);
        since = t - first_word_fs - SERIALISER_FS - skew_fs[p];
        newest = since >= 0 ? since / ui_fs : -((-since + ui_fs - 1) / ui_fs);
        for (int j = 0; j < span_ui; j++) begin
            longint n;
            real x, w, a, b;
            int k;
            n = newest - j;
            if (!bit_at(p, n)) continue;
            x = real'(since - n * ui_fs) * real'(samples_per_ui) / real'(ui_fs);
            k = int'($floor(x));
            w = x - real'(k);
            if (k < 0 || k >= samples_per_ui * span_ui) continue;
            a = beyond_reach[p] ? real'(reach_pulse[code][k]) : real'(pulse[code][k]);
            b = (k + 1 < samples_per_ui * span_ui) ? (beyond_reach[p] ? real'(reach_pulse[code][k + 1]) : real'(pulse[code][k + 1])) : 0.0;
            sum += a + w * (b - a);
        end
        return sum;
    endfunction

    function automatic bit decide(int p, longint t, int slicer);
        real sigma;
        sigma = $sqrt(noise_uv * noise_uv + lane_noise_uv[p] * lane_noise_uv[p]);
        return wave(p, t) - real'(offset_uv[p][slicer]) + sigma * gauss(p) > 0.0;
    endfunction

    // Distance of CKD from the nearest CKE transition, which is the pairing flop's margin
    function automatic longint pairing_distance_fs();
        longint phase;
        phase = (longint'(real'(qd_fs[qd_code]) * delay_scale()) + qd_extra_fs) % ui_fs;
        return phase < ui_fs - phase ? phase : ui_fs - phase;
    endfunction

    function automatic longint ceil_div(longint a, longint b);
        return a >= 0 ? (a + b - 1) / b : -((-a) / b);
    endfunction

    // Edge sample of cycle i, slicer 0 on CKE and 1 on CKEB, taken once and kept
    function automatic bit edge_sample(int p, longint i, int slicer, longint cke_now, longint cycle_now);
        int slot;
        slot = int'(((i % EDGE_DEPTH) + EDGE_DEPTH) % EDGE_DEPTH);
        if (edge_tag[p][slicer][slot] != i) begin
            longint t;
            t = cke_now + (i - cycle_now) * 2 * ui_fs + slicer * ui_fs;
            edge_value[p][slicer][slot] = decide(p, t, 2 + slicer);
            edge_tag[p][slicer][slot] = i;
        end
        return edge_value[p][slicer][slot];
    endfunction

    // Eye centre from the worst-case pattern, as a phase after the bit's launch in fs. The centre is
    // the middle of the phases whose margin is at least half the best, because a flat eye has no
    // single best phase.
    function automatic longint eye_centre_fs(int p, output longint open_fs);
        int code, total, best, left, right, width_left, width_right;
        real margin [MAX_SAMPLES];
        code = eq_code[p];
        total = samples_per_ui;
        best = 0;
        for (int phase = 0; phase < total; phase++) begin
            real high, low, cursor, main;
            int main_index;
            main = -1.0e12;
            main_index = 0;
            for (int j = 0; j < span_ui; j++) begin
                cursor = beyond_reach[p] ? real'(reach_pulse[code][phase + j * samples_per_ui])
                                         : real'(pulse[code][phase + j * samples_per_ui]);
                if (cursor > main) begin
                    main = cursor;
                    main_index = j;
                end
            end
            high = real'(base_uv[code]) + main;
            low = real'(base_uv[code]);
            for (int j = 0; j < span_ui; j++) begin
                if (j == main_index) continue;
                cursor = beyond_reach[p] ? real'(reach_pulse[code][phase + j * samples_per_ui])
                                         : real'(pulse[code][phase + j * samples_per_ui]);
                if (cursor < 0.0) high += cursor;
                else low += cursor;
            end
            high -= real'(offset_uv[p][0]);
            low -= real'(offset_uv[p][0]);
            margin[phase] = high < -low ? high : -low;
            if (margin[phase] > margin[best]) best = phase;
        end

        // Walk out from the best phase, wrapping around the UI
        left = 0;
        right = 0;
        while (left < total - 1 && margin[(best - left - 1 + total) % total] >= margin[best] / 2.0) left++;
        while (right < total - 1 - left && margin[(best + right + 1) % total] >= margin[best] / 2.0) right++;
        width_left = 0;
        width_right = 0;
        while (width_left < total && margin[(best - width_left - 1 + 2 * total) % total] > 0.0) width_left++;
        while (width_right < total - width_left && margin[(best + width_right + 1) % total] > 0.0) width_right++;
        open_fs = margin[best] > 0.0 ? longint'(width_left + width_right + 1 > total ? total : width_left + width_right + 1)
                                       * ui_fs / total : 0;
        return ((longint'(2 * best + right - left) * ui_fs / (2 * total)) % ui_fs + ui_fs) % ui_fs;
    endfunction

    // Distance of CKD from the eye centre, wrapped to half a UI
    function automatic longint centre_error_fs(int p, output longint open_fs);
        longint centre, phase, error;
        centre = eye_centre_fs(p, open_fs);
        phase = (ckd_fs[p] - first_word_fs - SERIALISER_FS - skew_fs[p]) % ui_fs;
        if (phase < 0) phase += ui_fs;
        error = phase - centre;
        if (error > ui_fs / 2) error -= ui_fs;
        if (error < -ui_fs / 2) error += ui_fs;
        return error;
    endfunction

    // Transmitter

    always @(posedge tx_clk) begin
        if (!started) begin
            first_word_fs = $time;
            tx_word = 0;
            started = 1;
        end else begin
            tx_word++;
        end
    end

    // Take each word in the middle of its ck250 cycle, after the logic has settled
    always @(negedge tx_clk) begin
        if (started) begin
            for (int p = 0; p < LANES; p++)
                for (int i = 0; i < 8; i++)
                    tx_bits[p][(8 * tx_word + i) % BIT_DEPTH] = tx_en[p] ? tx_d[8*p + i] : 1'b1;
            for (int i = 0; i < 4; i++) clock_on[(4 * tx_word + i) % BIT_DEPTH] = clk_en;
        end
    end

    // Receive lane

    task automatic data_edge(int p, longint cycle, longint t, longint quadrature, longint replica);
        bit sample;
        longint phase;

        // Decide whether this clock cycle reaches the lane's dividers
        if (!clock_on[cycle % BIT_DEPTH]) begin
            absent[p]++;
            passes[p] = 0;
            return;
        end
        if (absent[p] >= 2) drop_left[p] = wake_drop[p];
        absent[p] = 0;
        gate[p] = {gate[p][0], en[p]};
        passes[p] = gate[p][1];
        if (passes[p] && drop_left[p] > 0) begin
            drop_left[p]--;
            passes[p] = 0;
        end
        if (!passes[p]) return;
        ckd_fs[p] = t;

        // Phase detector and pairing flop
        phase = (quadrature + replica) % (2 * ui_fs);
        pd_q[p] = phase >= ui_fs;
        pairing_q[p] = (quadrature % (2 * ui_fs)) < ui_fs;

        sample = decide(p, t, 0);
        if (in_reset[p]) begin
            d0_prev[p] = sample;
            return;
        end

        // Divider chain on CKD
        if (skip_data[p] > 0) begin
            skip_data[p]--;
        end else begin
            count_data[p] = (count_data[p] + 1) % 4;
            if (count_data[p] == 2) begin
                clock_due[p] = 1;
                even_due[p] = 1;
                even_next[p] = hist_d0[p];
            end
            if (count_data[p] == 0) clock_due[p] = 0;
        end
        hist_d0[p] = {d0_prev[p], hist_d0[p][3:1]};
        d0_prev[p] = sample;
    endtask

    task automatic cross_edge(int p, longint cycle, longint t, longint quadrature);
        bit sample, edge0, edge1;
        longint cke, first_edge, second_edge;
        if (!passes[p]) return;
        sample = decide(p, t, 1);

        // Edge streams as the CKD retimers hold them at this CKDB edge
        cke = t - ui_fs - quadrature;
        first_edge = cycle + ceil_div(quadrature - ui_fs, 2 * ui_fs) - 1;
        second_edge = cycle + ceil_div(quadrature, 2 * ui_fs) - 2;
        edge0 = edge_sample(p, first_edge, 0, cke, cycle);
        edge1 = edge_sample(p, second_edge, 1, cke, cycle);
        if (in_reset[p]) begin
            d1_prev[p] = sample;
            return;
        end

        // Divider chain on CKDB
        if (skip_cross[p] > 0) begin
            skip_cross[p]--;
        end else begin
            count_cross[p] = (count_cross[p] + 1) % 4;
            if (count_cross[p] == 0) cross_clock_due[p] = 0;
            if (count_cross[p] == 2) begin
                cross_clock_due[p] = 1;
                odd_due[p] = 1;
                odd_next[p] = hist_d1[p];
                edge_even_next[p] = hist_e0[p];
                edge_odd_next[p] = hist_e1[p];
            end
        end
        hist_d1[p] = {d1_prev[p], hist_d1[p][3:1]};
        hist_e0[p] = {edge0, hist_e0[p][3:1]};
        hist_e1[p] = {edge1, hist_e1[p][3:1]};
        d1_prev[p] = sample;
    endtask

    // Hold the dividers while rstb is low, and pick their start on release
    task automatic divider_reset(int p);
        if (!rstb[p]) begin
            rxclk_q[p] = 1'b0;
            rxclkx_q[p] = 1'b0;
            clock_due[p] = -1;
            cross_clock_due[p] = -1;
            in_reset[p] = 1;
            count_data[p] = 0;
            count_cross[p] = 0;
        end else if (in_reset[p]) begin
            in_reset[p] = 0;
            skip_data[p] = random_start ? choice(p, 4) : start_skip_data[p];
            skip_cross[p] = random_start ? choice(p, 4) : start_skip_cross[p];
        end
    endtask

    // Drive a chain's outputs, inverted while a flop would take them with too little setup or hold
    task automatic drive_even(int p, bit [3:0] value, longint clock_fs);
        longint start;
        start = clock_fs + output_early_fs - SETUP_HOLD_FS;
        if (start > $time) #(start - $time);
        rxd_even[p] = ~value;
        #(clock_fs + output_late_fs + SETUP_HOLD_FS - $time);
        rxd_even[p] = value;
    endtask

    task automatic drive_odd(int p, bit [11:0] value, longint clock_fs);
        longint start;
        start = clock_fs + output_early_fs - SETUP_HOLD_FS;
        if (start > $time) #(start - $time);
        {rxe_odd[p], rxe_even[p], rxd_odd[p]} = ~value;
        #(clock_fs + output_late_fs + SETUP_HOLD_FS - $time);
        {rxe_odd[p], rxe_even[p], rxd_odd[p]} = value;
    endtask

    task automatic run_lane(int p);
        longint cycle, t, quadrature, replica;
        real scale;
        wait (started && loaded);
        cycle = 0;
        forever begin
            scale = delay_scale();
            quadrature = longint'(real'(qd_fs[qd_code]) * scale);
            replica = longint'(real'(replica_fs[qd_code]) * scale);

            // A longer quadrature line and replica move the lock to the other parity of k
            quadrature += qd_extra_fs;
            replica += qd_extra_fs;
            t = first_word_fs + SERIALISER_FS + 2 * cycle * ui_fs + arrival_fs
                + longint'(real'(dsk_fs[dsk_code[p]]) * scale) + quadrature;
            if (t > $time) #(t - $time);
            divider_reset(p);
            data_edge(p, cycle, t, quadrature, replica);

            // Divider and demultiplexer outputs after their clock-to-output delays
            if (even_due[p]) begin
                fork
                    drive_even(p, even_next[p], t + DIVIDER_FS);
                join_none
                even_due[p] = 0;
            end
            if (clock_due[p] >= 0) begin
                #(DIVIDER_FS);
                rxclk_q[p] = clock_due[p][0];
                clock_due[p] = -1;
            end

            if (t + ui_fs > $time) #(t + ui_fs - $time);
            cross_edge(p, cycle, t + ui_fs, quadrature);
            if (odd_due[p]) begin
                fork
                    drive_odd(p, {edge_odd_next[p], edge_even_next[p], odd_next[p]}, t + ui_fs + DIVIDER_FS);
                join_none
                odd_due[p] = 0;
            end
            if (cross_clock_due[p] >= 0) begin
                #(DIVIDER_FS);
                rxclkx_q[p] = cross_clock_due[p][0];
                cross_clock_due[p] = -1;
            end
            cycle++;
        end
    endtask

    initial begin
        loaded = 0;
        started = 0;
        bad_codes = 0;
        random_start = 1;
        qd_extra_fs = 0;
        temp_c = 27.0;
        output_early_fs = 236_000;
        output_late_fs = 283_000;
        for (int p = 0; p < LANES; p++) begin
            beyond_reach[p] = 0;
            wake_drop[p] = 0;
            start_skip_data[p] = 0;
            start_skip_cross[p] = 0;
            in_reset[p] = 1;
            gate[p] = 0;
            absent[p] = 0;
            drop_left[p] = 0;
            passes[p] = 0;
            clock_due[p] = -1;
            cross_clock_due[p] = -1;
            even_due[p] = 0;
            odd_due[p] = 0;
            rxd_even[p] = '1;
            rxd_odd[p] = '1;
            rxe_even[p] = '1;
            rxe_odd[p] = '1;
            rxclk_q[p] = 0;
            rxclkx_q[p] = 0;
            pd_q[p] = 0;
            pairing_q[p] = 0;
            for (int s = 0; s < 2; s++) for (int i = 0; i < EDGE_DEPTH; i++) edge_tag[p][s][i] = -64'sd1000000;
            for (int n = 0; n < BIT_DEPTH; n++) tx_bits[p][n] = 1'b1;
        end
        for (int n = 0; n < BIT_DEPTH; n++) clock_on[n] = 0;
        seed(1);
    end

    for (genvar p = 0; p < LANES; p++) begin : g_lane
        initial run_lane(p);
    end

endmodule
