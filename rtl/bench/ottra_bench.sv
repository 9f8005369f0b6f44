// OTTRA logic bench

module ottra_bench;

    localparam int LANES = 17;
    localparam int LOGICAL = 16;
    localparam int HISTORY = 512;
    localparam int NO_LANE = 31;

    // Budgets of the specification, in word clocks
    localparam int RESET_BUDGET = 2000;
    localparam int WAKE_BUDGET = 32;

    // Words compared error-free before a link counts as good
    localparam int GOOD_WORDS = 256;

    // Clocks and resets
    logic tx_clk = 0;
    logic rx_word_clk = 0;
    logic tx_reset_n = 0;
    logic rx_reset_n = 0;
    longint ui_fs;

    // Core die
    logic [16*16-1:0] user_data_tx = '0;
    logic             tx_word_clk;
    logic             tx_link_up;
    logic [17*8-1:0]  tx_d;
    logic [16:0]      tx_en;
    logic             clk_en;
    logic [9:0]       sideband_to_tx;
    logic [2:0]       sideband_to_rx;
    logic [7:0]       tx_reg_addr = 0;
    logic [15:0]      tx_reg_wdata = 0;
    logic             tx_reg_write = 0;
    logic [15:0]      tx_reg_rdata;

    // Chiplet
    logic [16:0]       rx_clk;
    logic [16:0]       rx_clkx;
    logic [17*8-1:0]   rx_d;
    logic [17*8-1:0]   rx_e;
    logic [16:0]       pd;
    logic [16:0]       pairing;
    logic [17*15-1:0]  eq_units;
    logic [17*128-1:0] dsk_units;
    logic [127:0]      qd_units;
    logic [16:0]       lane_en;
    logic [16:0]       lane_rstb;
    logic [16*16-1:0]  user_data_rx;
    logic              user_valid;
    logic [7:0]        rx_reg_addr = 8'h01;
    logic [15:0]       rx_reg_wdata = 0;
    logic              rx_reg_write = 0;
    logic [15:0]       rx_reg_rdata;
    logic              rx_link_up;
    logic              link_error;

    ottra_tx core (
        .tx_clk(tx_clk), .reset_n(tx_reset_n), .word_clk(tx_word_clk),
        .user_data(user_data_tx), .link_up(tx_link_up),
        .tx_d(tx_d), .tx_en(tx_en), .clk_en(clk_en),
        .sb_in(sideband_to_tx), .sb_out(sideband_to_rx),
        .reg_addr(tx_reg_addr), .reg_wdata(tx_reg_wdata), .reg_write(tx_reg_write), .reg_rdata(tx_reg_rdata));

    ottra_rx chiplet (
        .word_clk(rx_word_clk), .reset_n(rx_reset_n),
        .rx_clk(rx_clk), .rx_clkx(rx_clkx), .rx_d(rx_d), .rx_e(rx_e), .pd(pd), .pairing(pairing),
        .eq(eq_units), .dsk(dsk_units), .qd(qd_units), .en(lane_en), .rstb(lane_rstb),
        .user_data(user_data_rx), .user_valid(user_valid),
        .sb_in(sideband_to_rx), .sb_out(sideband_to_tx),
        .reg_addr(rx_reg_addr), .reg_wdata(rx_reg_wdata), .reg_write(rx_reg_write), .reg_rdata(rx_reg_rdata),
        .link_up(rx_link_up), .link_error(link_error));

    ottra_lane_model model (
        .tx_clk(tx_clk), .tx_d(tx_d), .tx_en(tx_en), .clk_en(clk_en),
        .eq(eq_units), .dsk(dsk_units), .qd(qd_units), .en(lane_en), .rstb(lane_rstb),
        .rx_clk(rx_clk), .rx_clkx(rx_clkx), .rx_d(rx_d), .rx_e(rx_e), .pd(pd), .pairing(pairing));

    // Run options
    string tables, fast_tables, slow_tables, case_list, skew_list;
    int    seed;
    bit    skews_given;

    // Results
    int failures;
    int cases_run;
    int reset_word_clocks;
    int wake_word_clocks;
    int wake_code_changes;
    bit case_passed;
    string case_reason;

    // User words

    longint tx_sequence;
    logic [16*16-1:0] sent [HISTORY];

    // Scramble a word index into 16 bits
    function automatic logic [15:0] mix(longint value);
        logic [63:0] x;
        x = value ^ 64'h9E3779B97F4A7C15;
        x = (x ^ (x >> 30)) * 64'hBF58476D1CE4E5B9;
        x = (x ^ (x >> 27)) * 64'h94D049BB133111EB;
        x = x ^ (x >> 31);
        return x[15:0];
    endfunction

    function automatic logic [16*16-1:0] user_word(longint index);
        logic [16*16-1:0] word;
        for (int i = 0; i < LOGICAL; i++) word[16*i +: 16] = mix(index * LOGICAL + i + seed * 1_000_003);
        return word;
    endfunction

    // Present a new user word for every rising edge of the core die's word clock
    always @(posedge tx_word_clk) begin
        tx_sequence <= tx_sequence + 1;
        sent[(tx_sequence + 1) % HISTORY] = user_word(tx_sequence + 1);
        user_data_tx <= user_word(tx_sequence + 1);
    end

    // Received words, compared with the sent ones at a fixed latency
    bit     locked = 0;
    bit     unmatched_shown = 0;
    longint expected = 0;
    longint latency = 0;
    longint good_since = 0;
    longint good_words = 0;
    longint words_checked = 0;
    longint word_errors = 0;
    int     lane_errors [LOGICAL] = '{default: 0};

    // Latency of each logical lane on its own, or x when its word was never sent
    function automatic string lane_latencies();
        string text;
        text = "";
        for (int i = 0; i < LOGICAL; i++) begin
            longint found;
            found = -1;
            for (longint s = tx_sequence; s > tx_sequence - HISTORY + 8 && found < 0; s--)
                if (s >= 0 && sent[s % HISTORY][16*i +: 16] == user_data_rx[16*i +: 16]) found = tx_sequence - s;
            text = {text, found < 0 ? " x" : $sformatf(" %0d", found)};
        end
        return text;
    endfunction

    always @(posedge rx_word_clk) begin
        if (!user_valid) begin
            locked <= 0;
            unmatched_shown <= 0;
        end else if (!locked) begin
            bit found;
            found = 0;
            for (longint s = tx_sequence; s > tx_sequence - HISTORY + 8 && !found; s--) begin
                if (s >= 0 && sent[s % HISTORY] == user_data_rx) begin
                    found = 1;
                    locked <= 1;
                    expected <= s + 1;
                    latency <= tx_sequence - s;
                    good_since <= $time;
                    good_words <= 1;
                end
            end
            words_checked <= words_checked + 1;
            if (!found) begin
                word_errors <= word_errors + 1;
                good_words <= 0;
                if (!unmatched_shown) begin
                    unmatched_shown <= 1;
                    $display("  a valid word matches no word sent; latency of each logical lane:%0s", lane_latencies());
                end
            end
        end else begin
            words_checked <= words_checked + 1;
            expected <= expected + 1;
            if (sent[expected % HISTORY] == user_data_rx) begin
                if (good_words == 0) good_since <= $time;
                good_words <= good_words + 1;
            end else begin
                word_errors <= word_errors + 1;
                good_words <= 0;
                for (int i = 0; i < LOGICAL; i++)
                    if (sent[expected % HISTORY][16*i +: 16] != user_data_rx[16*i +: 16]) lane_errors[i]++;
            end
        end
    end

    // Clocks

    task automatic run_clocks();
        longint offset;
        offset = longint'($urandom(seed) % 16) * ui_fs;
        fork
            forever #(4 * ui_fs) tx_clk = !tx_clk;
            begin
                #(offset + ui_fs / 3);
                forever #(8 * ui_fs) rx_word_clk = !rx_word_clk;
            end
        join_none
    endtask

    task automatic word_clocks(input longint count);
        repeat (count) @(posedge rx_word_clk);
    endtask

    function automatic longint word_clocks_since(longint start);
        return ($time - start + 16 * ui_fs - 1) / (16 * ui_fs);
    endfunction

    // Registers

    task automatic write_core(input logic [7:0] address, input logic [15:0] data);
        @(negedge tx_word_clk);
        tx_reg_addr = address;
        tx_reg_wdata = data;
        tx_reg_write = 1;
        @(negedge tx_word_clk);
        tx_reg_write = 0;
    endtask

    // Read a chiplet register, leaving the status register on the bus for the progress lines
    task automatic read_chiplet(input logic [7:0] address, output logic [15:0] data);
        @(negedge rx_word_clk);
        rx_reg_addr = address;
        #1;
        data = rx_reg_rdata;
        rx_reg_addr = 8'h01;
    endtask

    // Codes and map

    typedef struct {
        int dsk [LANES];
        int eq [LANES];
        int qd;
        int failed;
    } codes_t;

    function automatic int failed_lane();
        return int'(sideband_to_tx[9:5]);
    endfunction

    function automatic codes_t codes_now();
        codes_t codes;
        for (int p = 0; p < LANES; p++) begin
            codes.dsk[p] = model.dsk_code[p];
            codes.eq[p] = model.eq_code[p];
        end
        codes.qd = model.qd_code;
        codes.failed = failed_lane();
        return codes;
    endfunction

    // Name the codes that differ, for the log
    function automatic string code_differences(codes_t at_idle, codes_t at_wake);
        string text;
        text = "";
        for (int p = 0; p < LANES; p++) begin
            if (at_idle.dsk[p] != at_wake.dsk[p]) text = {text, $sformatf(" dsk%0d %0d>%0d", p, at_idle.dsk[p], at_wake.dsk[p])};
            if (at_idle.eq[p] != at_wake.eq[p]) text = {text, $sformatf(" eq%0d %0d>%0d", p, at_idle.eq[p], at_wake.eq[p])};
        end
        if (at_idle.qd != at_wake.qd) text = {text, $sformatf(" qd %0d>%0d", at_idle.qd, at_wake.qd)};
        if (at_idle.failed != at_wake.failed) text = {text, $sformatf(" map %0d>%0d", at_idle.failed, at_wake.failed)};
        return text == "" ? " none" : text;
    endfunction

    function automatic int code_changes(codes_t at_idle, codes_t at_wake);
        int units;
        units = 0;
        for (int p = 0; p < LANES; p++) begin
            units += at_idle.dsk[p] > at_wake.dsk[p] ? at_idle.dsk[p] - at_wake.dsk[p] : at_wake.dsk[p] - at_idle.dsk[p];
            units += at_idle.eq[p] > at_wake.eq[p] ? at_idle.eq[p] - at_wake.eq[p] : at_wake.eq[p] - at_idle.eq[p];
        end
        units += at_idle.qd > at_wake.qd ? at_idle.qd - at_wake.qd : at_wake.qd - at_idle.qd;
        if (at_idle.failed != at_wake.failed) units++;
        return units;
    endfunction

    // Code trace, one line a code change, in word clocks since the chiplet's release
    bit     trace_on;
    string  case_name = "none";
    longint chiplet_released_fs = 0;
    int     traced_dsk [LANES] = '{default: -1};
    int     traced_eq [LANES] = '{default: -1};
    int     traced_qd = -1;

    always @(posedge rx_word_clk) begin
        if (trace_on && rx_reset_n) begin
            longint clocks;
            clocks = ($time - chiplet_released_fs) / (16 * ui_fs);
            if (model.qd_code != traced_qd) $display("trace %0s %0d qd 0 %0d", case_name, clocks, model.qd_code);
            traced_qd = model.qd_code;
            for (int p = 0; p < LANES; p++) begin
                if (model.dsk_code[p] != traced_dsk[p])
                    $display("trace %0s %0d dsk %0d %0d", case_name, clocks, p, model.dsk_code[p]);
                if (model.eq_code[p] != traced_eq[p])
                    $display("trace %0s %0d eq %0d %0d", case_name, clocks, p, model.eq_code[p]);
                traced_dsk[p] = model.dsk_code[p];
                traced_eq[p] = model.eq_code[p];
            end
        end
    end

    // Case bookkeeping

    task automatic check(input bit condition, input string reason);
        if (!condition) begin
            failures++;
            if (case_passed) case_reason = reason;
            case_passed = 0;
            $display("  check failed: %0s", reason);
        end
    endtask

    task automatic begin_case(input string name);
        case_passed = 1;
        case_reason = "";
        case_name = name;
        cases_run++;
        $display("case %0s starts at %0d ns", name, $time / 1_000_000);
    endtask

    task automatic end_case(input string name);
        if (case_passed) $display("case %0s pass", name);
        else $display("case %0s fail: %0s", name, case_reason);
    endtask

    // Link control

    // Start both dies from reset with one lane out of reach (-1 for none), the core die first by
    // lead word clocks (negative: the chiplet first); returns the release time of the later die.
    task automatic reset_dies(input int lead, input int far_lane, output longint released);
        tx_reset_n = 0;
        rx_reset_n = 0;
        for (int p = 0; p < LANES; p++) model.beyond_reach[p] = (p == far_lane);
        word_clocks(20);
        if (lead >= 0) begin
            tx_reset_n = 1;
            word_clocks(lead);
            @(negedge rx_word_clk);
            rx_reset_n = 1;
            chiplet_released_fs = $time;
        end else begin
            rx_reset_n = 1;
            chiplet_released_fs = $time;
            word_clocks(-lead);
            @(negedge rx_word_clk);
            tx_reset_n = 1;
        end
        released = $time;
    endtask

    // Wait for user words that stay right for GOOD_WORDS words, and take the codes at the first of them;
    // returns the word clocks from start to that word.
    task automatic wait_good(input longint start, input int limit, output int taken, output bit good,
                             output codes_t first_codes);
        longint deadline;
        bit seen;
        logic [15:0] status;
        status = 16'hFFFF;
        deadline = start + longint'(limit + GOOD_WORDS + 64) * 16 * ui_fs;
        good = 0;
        seen = 0;
        taken = -1;
        first_codes = codes_now();
        while ($time < deadline && !good) begin
            @(posedge rx_word_clk);
            #1;
            if (rx_reg_rdata != status) begin
                status = rx_reg_rdata;
                $display("  %0d word clocks: chiplet status %04h, user words %0s", word_clocks_since(start), status,
                         user_valid ? "valid" : "off");
            end
            if (locked && good_words == 1 && !seen) begin
                seen = 1;
                first_codes = codes_now();
            end
            if (good_words == 0) seen = 0;
            if (locked && good_words >= GOOD_WORDS) good = 1;
        end
        if (good) taken = int'(word_clocks_since(start) - (($time - good_since) / (16 * ui_fs)));
    endtask

    // Logical lanes whose error counts moved since a snapshot
    function automatic string lanes_in_error(int lanes_before [LOGICAL]);
        string lanes;
        lanes = "";
        for (int i = 0; i < LOGICAL; i++)
            if (lane_errors[i] != lanes_before[i]) lanes = {lanes, $sformatf(" %0d", i)};
        return lanes == "" ? " none" : lanes;
    endfunction

    // Compare user words over a window with no new errors
    task automatic hold_good(input int count, input string what);
        longint errors_before, checked_before;
        int lanes_before [LOGICAL];
        errors_before = word_errors;
        checked_before = words_checked;
        lanes_before = lane_errors;
        word_clocks(count);
        check(word_errors == errors_before, $sformatf("%0d word errors while %0s, logical lanes%0s",
                                                      word_errors - errors_before, what, lanes_in_error(lanes_before)));
        check(words_checked - checked_before >= count - 2,
              $sformatf("%0d of %0d words compared while %0s", words_checked - checked_before, count, what));
    endtask

    // Print the chiplet's view of every lane and the model's eye at its CKD
    task automatic report_lanes();
        logic [15:0] failed, reach, errors, flags, framing;
        longint error, open;
        read_chiplet(8'h02, failed);
        read_chiplet(8'h04, reach);
        $display("  chiplet: failed lanes %04h, reach errors %04h, qd %0d", failed, reach, model.qd_code);
        for (int p = 0; p < LANES; p++) begin
            read_chiplet(8'h60 + p, errors);
            read_chiplet(8'hA0 + p, flags);
            read_chiplet(8'h80 + p, framing);
            error = model.centre_error_fs(p, open);
            $display("  lane %0d: dsk %0d eq %0d errors %0d flags %02h framing %04h, CKD %0d ps from a %0d ps eye",
                     p, model.dsk_code[p], model.eq_code[p], errors, flags, framing, error / 1000, open / 1000);
        end
    endtask

    task automatic train(input string name, input int lead, input int far_lane, input int limit, output int taken);
        longint released, errors_before;
        bit good;
        codes_t first_codes;
        errors_before = word_errors;
        reset_dies(lead, far_lane, released);
        wait_good(released, limit, taken, good, first_codes);
        check(good, $sformatf("%0s: no error-free user words within %0d word clocks of reset", name, limit));
        if (!good) report_lanes();
        check(word_errors == errors_before,
              $sformatf("%0s: %0d wrong user words marked valid after reset", name, word_errors - errors_before));
        if (good) begin
            check(taken <= limit, $sformatf("%0s: error-free after %0d word clocks, over %0d", name, taken, limit));
            $display("  %0s: error-free %0d word clocks after reset, latency %0d words", name, taken, latency);
        end
    endtask

    // Skews of every lane spread over more than one UI, in a seeded order
    task automatic spread_skews(input longint width);
        int order[$];
        for (int p = 0; p < LANES; p++) order.push_back(p);
        order.shuffle();
        for (int p = 0; p < LANES; p++) model.skew_fs[order[p]] = width * p / (LANES - 1);
    endtask

    // Divider start phases, every relative phase on some lane
    task automatic spread_phases();
        int shift;
        shift = $urandom % 4;
        model.random_start = 0;
        for (int p = 0; p < LANES; p++) begin
            model.start_skip_data[p] = $urandom % 4;
            model.start_skip_cross[p] = (model.start_skip_data[p] + p + shift) % 4;
        end
    endtask

    function automatic longint skew_spread();
        longint low, high;
        low = model.skew_fs[0];
        high = model.skew_fs[0];
        for (int p = 1; p < LANES; p++) begin
            if (model.skew_fs[p] < low) low = model.skew_fs[p];
            if (model.skew_fs[p] > high) high = model.skew_fs[p];
        end
        return high - low;
    endfunction

    task automatic restore_tables(input string folder);
        model.load(folder);
        if (skews_given) model.override_skews(skew_list);
        model.random_start = 1;
        for (int p = 0; p < LANES; p++) model.wake_drop[p] = 0;
    endtask

    // The bang-bang DLL alternates between its lock point, where the phase detector reads 1,
    // and the code below it, and which of the two it holds at the end of a case depends only
    // on the case's length. The lock point is printed as the trained qd, the held code apart.
    int qd_before = -1;
    int qd_now = -1;
    always @(model.qd_code) begin
        qd_before = qd_now;
        qd_now = model.qd_code;
    end

    function automatic int lock_qd();
        if (qd_before - qd_now == 1) return qd_before;
        return model.qd_code;
    endfunction

    task automatic print_codes();
        $display("trained qd = %0d", lock_qd());
        $display("held qd = %0d", model.qd_code);
        for (int p = 0; p < LANES; p++)
            $display("trained lane = %0d dsk = %0d eq = %0d", p, model.dsk_code[p], model.eq_code[p]);
    endtask

    // Codes away from both ends of the lines
    task automatic check_range(input string what);
        for (int p = 0; p < LANES; p++) begin
            if (p == failed_lane()) continue;
            check(model.dsk_code[p] > 0 && model.dsk_code[p] < 128,
                  $sformatf("lane %0d dsk at %0d %0s", p, model.dsk_code[p], what));
        end
        check(model.qd_code > 0 && model.qd_code < 128, $sformatf("qd at %0d %0s", model.qd_code, what));
    endtask

    // CKD within a tenth of a UI of the eye centre on every working lane
    task automatic check_centre(input string what);
        longint error, open, worst;
        int worst_lane;
        worst = 0;
        worst_lane = 0;
        for (int p = 0; p < LANES; p++) begin
            if (p == failed_lane()) continue;
            error = model.centre_error_fs(p, open);
            if (error < 0) error = -error;
            if (error > worst) begin
                worst = error;
                worst_lane = p;
            end
        end
        $display("  CKD at most %0d ps from the eye centre (lane %0d) %0s", worst / 1000, worst_lane, what);
        check(worst <= ui_fs / 10, $sformatf("CKD of lane %0d %0d ps from the eye centre %0s", worst_lane, worst / 1000, what));
    endtask

    `include "ottra_bench_cases.svh"

    // Case selection

    function automatic bit selected(string name);
        string words[$];
        string text;
        text = case_list;
        for (int i = 0; i < text.len(); i++) if (text.getc(i) == ",") text.putc(i, " ");
        void'(model.split_words(text, words));
        foreach (words[i]) if (words[i] == name) return 1;
        return 0;
    endfunction

    initial begin
        string known[$];
        string words[$];
        string text;

        // Read the run options
        if (!$value$plusargs("tables=%0s", tables)) $fatal(1, "bench: +tables=DIR is required");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("fast_tables=%0s", fast_tables)) fast_tables = "";
        if (!$value$plusargs("slow_tables=%0s", slow_tables)) slow_tables = "";
        skews_given = $value$plusargs("lane_skews=%0s", skew_list);
        if ($value$plusargs("output_window_ps=%0s", text)) model.override_window(text);
        trace_on = $test$plusargs("trace");
        known = '{"training", "reach", "repair", "wake", "pairing", "alignment", "temperature",
                  "core_reset", "chiplet_reset"};
        if (!$value$plusargs("cases=%0s", case_list)) begin
            case_list = "";
            foreach (known[i]) case_list = {case_list, i == 0 ? "" : ",", known[i]};
        end
        text = case_list;
        for (int i = 0; i < text.len(); i++) if (text.getc(i) == ",") text.putc(i, " ");
        void'(model.split_words(text, words));
        foreach (words[i]) begin
            bit valid;
            valid = 0;
            foreach (known[k]) if (known[k] == words[i]) valid = 1;
            if (!valid) $fatal(1, "bench: unknown case %0s", words[i]);
        end

        // Load the tables and start the clocks
        void'($urandom(seed));
        model.seed(seed);
        restore_tables(tables);
        ui_fs = model.ui_fs;
        $display("bench: seed %0d, cases %0s, lane skews spread over %0d ps", seed, case_list, skew_spread() / 1000);
        failures = 0;
        cases_run = 0;
        reset_word_clocks = -1;
        wake_word_clocks = -1;
        wake_code_changes = -1;
        tx_sequence = 0;
        for (int i = 0; i < HISTORY; i++) sent[i] = '0;
        run_clocks();

        // Run the cases in a fixed order
        if (selected("training")) case_training();
        if (selected("reach")) case_reach();
        if (selected("repair")) case_repair();
        if (selected("wake")) case_wake();
        if (selected("pairing")) case_pairing();
        if (selected("alignment")) case_alignment();
        if (selected("temperature")) case_temperature();
        if (selected("core_reset")) case_die_reset("core_reset", 1);
        if (selected("chiplet_reset")) case_die_reset("chiplet_reset", 0);

        check(model.bad_codes == 0, $sformatf("%0d codes driven that were not thermometers", model.bad_codes));
        // Print a figure only when it was measured
        if (reset_word_clocks >= 0) $display("reset_word_clocks = %0d", reset_word_clocks);
        else if (selected("training")) $display("bench: no reset time, because training never became error-free");
        if (wake_word_clocks >= 0) begin
            $display("wake_word_clocks = %0d", wake_word_clocks);
            $display("wake_code_changes = %0d", wake_code_changes);
        end else if (selected("wake")) begin
            $display("bench: no wake time or code changes, because a wake never became error-free");
        end
        $display("failures = %0d", failures);
        $display("cases = %0d", cases_run);
        $finish;
    end

endmodule
