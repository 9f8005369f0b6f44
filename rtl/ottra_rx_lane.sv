// OTTRA receive lane logic

module ottra_rx_lane
    import ottra_pkg::*;
#(
    parameter int LANE = 0
) (
    input  logic         rx_clk,
    input  logic         rx_clkx,
    input  logic         reset_n,
    input  logic [7:0]   rx_d,
    input  logic [7:0]   rx_e,
    input  logic         pairing,

    input  logic         word_clk,
    input  logic         word_reset_n,

    input  logic         fifo_run,
    input  logic         pairing_clear,
    input  logic         pairing_sample,
    input  logic         pairing_invert,
    input  logic         deskew_run,
    input  logic         deskew_restart,
    input  logic [7:0]   ui_units,
    input  logic         eq_run,
    input  logic         eq_restart,
    input  logic         eq_window_end,
    input  logic         eq_raise,
    input  logic         frame_restart,
    input  logic         frame_search,
    input  logic         align_arm,
    input  logic [2:0]   align_count,
    input  logic         align_apply,
    input  logic [2:0]   align_latest,
    input  logic         check_clear,
    input  logic         check_run,
    input  logic [15:0]  expected,

    output logic [127:0] dsk,
    output logic [7:0]   dsk_value,
    output logic [14:0]  eq,
    output logic [3:0]   eq_value,
    output logic         stalled,
    output logic         pairing_value,
    output logic         deskew_locked,
    output logic         eq_settled,
    output logic         framed,
    output logic [10:0]  slips,
    output logic         marker,
    output logic         arrived,
    output logic [1:0]   delay,
    output logic [15:0]  aligned_word,
    output logic [7:0]   errors
);

    localparam logic signed [6:0] DESKEW_THRESHOLD = 7'sd32;
    localparam logic signed [10:0] EQ_THRESHOLD = 11'sd48;

    // Gearbox FIFO and stream history
    logic [31:0] fifo_word;
    logic        fifo_valid;
    logic [31:0] history [2];

    ottra_rx_fifo fifo (
        .rx_clk(rx_clk), .rx_clkx(rx_clkx), .reset_n(reset_n), .rx_d(rx_d), .rx_e(rx_e),
        .word_clk(word_clk), .word_reset_n(word_reset_n), .run(fifo_run),
        .word(fifo_word), .valid(fifo_valid), .stalled(stalled));

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            history[0] <= '0;
            history[1] <= '0;
        end else if (fifo_valid) begin
            history[0] <= fifo_word;
            history[1] <= history[0];
        end
    end

    // Windows of three words a stream, oldest bit in bit 0
    logic [23:0] window [4];

    always_comb begin
        for (int k = 0; k < 4; k++) window[k] = {fifo_word[8*k +: 8], history[0][8*k +: 8], history[1][8*k +: 8]};
    end

    // Slip each divider stream
    // The edge streams come from the CKDB chain like the odd data stream, so they share its slip.
    logic [4:0] slip_even;
    logic [4:0] slip_odd;
    logic       ckdb_odd;
    logic [7:0] data_ckd;
    logic [7:0] data_ckdb;
    logic [7:0] edge_ckd;
    logic [7:0] edge_ckdb;

    assign data_ckd = window[0][slip_even +: 8];
    assign data_ckdb = window[1][slip_odd +: 8];
    assign edge_ckd = window[2][slip_odd +: 8];
    assign edge_ckdb = window[3][slip_odd +: 8];

    // Assemble the data word in time order
    logic [15:0] data_word;
    logic [2:0]  previous_bits;
    logic [18:0] bits;

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            data_word[2*i] = ckdb_odd ? data_ckd[i] : data_ckdb[i];
            data_word[2*i + 1] = ckdb_odd ? data_ckdb[i] : data_ckd[i];
        end
    end

    assign bits = {data_word, previous_bits};

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) previous_bits <= '0;
        else if (fifo_valid) previous_bits <= data_word[15:13];
    end

    // Classify each edge sample against its neighbours
    // An edge taken half a UI before a CKDB data bit lies between that bit and the
    // one before it. The pairing flop tells which edge stream that is.
    logic [7:0]  edge_near;
    logic [7:0]  edge_far;
    logic [15:0] transition;
    logic [15:0] late;
    logic [15:0] long_run;

    assign edge_near = pairing_value ? edge_ckdb : edge_ckd;
    assign edge_far = pairing_value ? edge_ckd : edge_ckdb;

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            int m;
            m = 2*i + (ckdb_odd ? 1 : 0) + 3;
            transition[2*i] = bits[m-1] != bits[m];
            late[2*i] = edge_near[i] == bits[m-1];
            long_run[2*i] = bits[m-2] == bits[m-1];
            transition[2*i + 1] = bits[m-2] != bits[m-1];
            late[2*i + 1] = edge_far[i] == bits[m-2];
            long_run[2*i + 1] = bits[m-3] == bits[m-2];
        end
    end

    // Count late and early transitions
    logic [4:0] late_count;
    logic [4:0] early_count;
    logic [4:0] agree_count;
    logic [4:0] disagree_count;

    always_comb begin
        late_count = '0;
        early_count = '0;
        agree_count = '0;
        disagree_count = '0;
        for (int j = 0; j < 16; j++) begin
            late_count += 5'(transition[j] && late[j]);
            early_count += 5'(transition[j] && !late[j]);
            agree_count += 5'(transition[j] && (long_run[j] == late[j]));
            disagree_count += 5'(transition[j] && (long_run[j] != late[j]));
        end
    end

    // Pairing from the majority of eight samples
    logic       pairing_sync;
    logic [3:0] pairing_ones;

    ottra_sync pairing_synchroniser (.clk(word_clk), .reset_n(word_reset_n), .in(pairing), .out(pairing_sync));

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) pairing_ones <= '0;
        else if (pairing_clear) pairing_ones <= '0;
        else if (pairing_sample) pairing_ones <= pairing_ones + 4'(pairing_sync);
    end

    assign pairing_value = (pairing_ones >= 4'd4) ^ pairing_invert;

    // Deskew loop
    logic       dsk_up;
    logic       dsk_down;
    logic signed [6:0] deskew_sum;
    logic [1:0] deskew_hold;
    logic [1:0] reversals;
    logic [3:0] quiet_words;
    logic       last_up;
    logic       move_allowed;
    logic [7:0] move_count;
    logic       move_up;
    logic [7:0] end_margin;
    logic       near_end;
    logic       step_due;

    // Treat 0.31 UI from either end as too near, about 150 ps
    assign end_margin = (ui_units >> 2) + (ui_units >> 4);
    assign near_end = dsk_value < end_margin || dsk_value > 8'd128 - end_margin;
    assign step_due = deskew_run && fifo_valid && move_count == 0 && deskew_hold == 0;

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            deskew_sum <= '0;
            deskew_hold <= '0;
            reversals <= '0;
            quiet_words <= '0;
            last_up <= 1'b0;
            move_allowed <= 1'b0;
            move_count <= '0;
            move_up <= 1'b0;
        end else if (deskew_restart) begin
            deskew_sum <= '0;
            deskew_hold <= '0;
            reversals <= '0;
            quiet_words <= '0;
            move_allowed <= 1'b1;
            move_count <= '0;
        end else if (deskew_run && fifo_valid) begin
            if (deskew_hold != 0) deskew_hold <= deskew_hold - 1'b1;

            // Count 16 words without a step as locked too, since a quiet lane may never reverse
            if (dsk_up || dsk_down || move_count != 0) quiet_words <= '0;
            else if (quiet_words != 4'd15) quiet_words <= quiet_words + 1'b1;
            else reversals <= 2'd2;

            if (move_count != 0) begin
                move_count <= move_count - 1'b1;
            end else if (move_allowed && reversals == 2'd2 && near_end) begin
                // Move one UI towards mid-scale, then lock again
                move_count <= ui_units;
                move_up <= dsk_value < end_margin;
                move_allowed <= 1'b0;
                reversals <= '0;
                deskew_sum <= '0;
            end else if (dsk_up || dsk_down) begin
                deskew_sum <= '0;
                deskew_hold <= 2'd3;
                last_up <= dsk_up;
                if (dsk_up != last_up && reversals != 2'd2) reversals <= reversals + 1'b1;
            end else if (deskew_hold == 0 || !(deskew_sum >= DESKEW_THRESHOLD || deskew_sum <= -DESKEW_THRESHOLD)) begin
                deskew_sum <= deskew_sum + 7'(signed'({2'b0, late_count}) - signed'({2'b0, early_count}));
            end
        end
    end

    // Transitions reading late mean CKE is early, so more delay is added
    always_comb begin
        dsk_up = 1'b0;
        dsk_down = 1'b0;
        if (deskew_run && fifo_valid && move_count != 0) begin
            dsk_up = move_up;
            dsk_down = !move_up;
        end else if (step_due && !(move_allowed && reversals == 2'd2 && near_end)) begin
            dsk_up = deskew_sum >= DESKEW_THRESHOLD;
            dsk_down = deskew_sum <= -DESKEW_THRESHOLD;
        end
    end

    assign deskew_locked = reversals == 2'd2 && move_count == 0 && !(move_allowed && near_end);

    ottra_thermometer #(.UNITS(128), .RESET_CODE(64)) deskew_code (
        .clk(word_clk), .reset_n(word_reset_n), .up(dsk_up), .down(dsk_down), .code(dsk), .value(dsk_value));

    // Equaliser loop
    // Long-run transitions reading late against single-bit ones mean too little peaking.
    logic       eq_up;
    logic       eq_down;
    logic signed [10:0] eq_sum;
    logic       eq_last_up;
    logic       eq_stepped;
    logic [1:0] eq_quiet;

    always_comb begin
        eq_up = 1'b0;
        eq_down = 1'b0;
        if (eq_raise) begin
            eq_up = 1'b1;
        end else if (eq_run && eq_window_end) begin
            eq_up = eq_sum > EQ_THRESHOLD;
            eq_down = eq_sum < -EQ_THRESHOLD;
        end
    end

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            eq_sum <= '0;
            eq_last_up <= 1'b0;
            eq_stepped <= 1'b0;
            eq_quiet <= '0;
            eq_settled <= 1'b0;
        end else if (eq_restart) begin
            eq_sum <= '0;
            eq_stepped <= 1'b0;
            eq_quiet <= '0;
            eq_settled <= 1'b0;
        end else if (eq_run) begin
            if (eq_window_end) begin
                eq_sum <= '0;
                // Settle on a reversal, four quiet windows or a push against either end
                if (!eq_up && !eq_down) begin
                    eq_quiet <= eq_quiet + 1'b1;
                    if (eq_quiet == 2'd3) eq_settled <= 1'b1;
                end else begin
                    eq_quiet <= '0;
                end
                if ((eq_up || eq_down) && eq_stepped && eq_up != eq_last_up) eq_settled <= 1'b1;
                else if ((eq_up && eq[14]) || (eq_down && !eq[0])) eq_settled <= 1'b1;
                if (eq_up || eq_down) begin
                    eq_last_up <= eq_up;
                    eq_stepped <= 1'b1;
                end
            end else if (fifo_valid) begin
                eq_sum <= eq_sum + 11'(signed'({6'b0, agree_count}) - signed'({6'b0, disagree_count}));
            end
        end
    end

    ottra_thermometer #(.UNITS(15), .RESET_CODE(8)) eq_code (
        .clk(word_clk), .reset_n(word_reset_n), .up(eq_up), .down(eq_down), .code(eq), .value(eq_value));

    // Word alignment on the framing word, every slip at once
    logic [16:0] odd_even_match;
    logic [16:0] odd_odd_match;
    logic [16:0] even_even_match;
    logic [16:0] even_odd_match;
    logic        odd_found;
    logic [4:0]  odd_slip;
    logic        odd_is_odd;
    logic        even_found;
    logic [4:0]  even_slip;
    logic [10:0] candidate;
    logic        candidate_valid;

    always_comb begin
        for (int s = 0; s < 17; s++) begin
            odd_even_match[s] = window[1][s +: 8] == FRAMING_EVEN;
            odd_odd_match[s] = window[1][s +: 8] == FRAMING_ODD;
            even_even_match[s] = window[0][s +: 8] == FRAMING_EVEN;
            even_odd_match[s] = window[0][s +: 8] == FRAMING_ODD;
        end

        // Take the CKDB stream's slip from the middle eight
        odd_found = 1'b0;
        odd_slip = '0;
        odd_is_odd = 1'b0;
        for (int s = 11; s >= 4; s--) begin
            if (odd_even_match[s] || odd_odd_match[s]) begin
                odd_found = 1'b1;
                odd_slip = 5'(s);
                odd_is_odd = odd_odd_match[s];
            end
        end

        // The CKD stream is newer by up to four bits, and lies within eight slips
        even_found = 1'b0;
        even_slip = '0;
        for (int s = 16; s >= 2; s--) begin
            if (5'(s) + 5'd2 >= odd_slip && 5'(s) <= odd_slip + 5'd5
                && (odd_is_odd ? even_even_match[s] : even_odd_match[s])) begin
                even_found = 1'b1;
                even_slip = 5'(s);
            end
        end
    end

    // Accept a slip seen in two words running
    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            slip_even <= 5'd4;
            slip_odd <= 5'd4;
            ckdb_odd <= 1'b0;
            framed <= 1'b0;
            candidate <= '0;
            candidate_valid <= 1'b0;
        end else if (frame_restart) begin
            framed <= 1'b0;
            candidate_valid <= 1'b0;
        end else if (frame_search && !framed && fifo_valid) begin
            candidate <= {odd_is_odd, even_slip, odd_slip};
            candidate_valid <= odd_found && even_found;
            if (odd_found && even_found && candidate_valid && candidate == {odd_is_odd, even_slip, odd_slip}) begin
                framed <= 1'b1;
                ckdb_odd <= odd_is_odd;
                slip_even <= even_slip;
                slip_odd <= odd_slip;
            end
        end
    end

    assign slips = {ckdb_odd, slip_even, slip_odd};

    // Lane alignment on the marker
    logic [15:0] line [1:3];
    logic [2:0]  arrival;
    logic        armed;

    assign marker = fifo_valid && data_word == MARKER_WORD;

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            armed <= 1'b0;
            arrived <= 1'b0;
            arrival <= '0;
            delay <= '0;
        end else if (align_arm) begin
            armed <= 1'b1;
            arrived <= 1'b0;
        end else if (align_apply) begin
            armed <= 1'b0;
            delay <= 2'(align_latest - (arrived ? arrival : align_count));
        end else if (armed && !arrived && marker) begin
            arrived <= 1'b1;
            arrival <= align_count;
        end
    end

    // Delay the word so every lane gives its first payload word together
    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            for (int d = 1; d <= 3; d++) line[d] <= '0;
            aligned_word <= '0;
        end else begin
            line[1] <= data_word;
            line[2] <= line[1];
            line[3] <= line[2];
            case (delay)
                2'd0: aligned_word <= data_word;
                2'd1: aligned_word <= line[1];
                2'd2: aligned_word <= line[2];
                2'd3: aligned_word <= line[3];
            endcase
        end
    end

    // Check framed words, inverted on odd lanes like the source
    localparam logic [15:0] INVERT = (LANE % 2 == 1) ? 16'hFFFF : 16'h0000;

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) errors <= '0;
        else if (check_clear) errors <= '0;
        else if (check_run && aligned_word != (expected ^ INVERT) && errors != 8'hFF) errors <= errors + 1'b1;
    end

endmodule
