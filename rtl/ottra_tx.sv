// OTTRA core die logic

module ottra_tx
    import ottra_pkg::*;
(
    input  logic              tx_clk,
    input  logic              reset_n,
    output logic              word_clk,

    input  logic [16*16-1:0]  user_data,
    output logic              link_up,

    output logic [17*8-1:0]   tx_d,
    output logic [16:0]       tx_en,
    output logic              clk_en,

    input  logic [9:0]        sb_in,
    output logic [2:0]        sb_out,

    input  logic [7:0]        reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0]       reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic              reg_write,
    output logic [15:0]       reg_rdata
);

    logic tx_reset_n;
    logic word_reset_n;

    // Word clock as tx_clk divided by two
    // The gearbox below is then a timed path from word_clk to tx_clk, so the
    // divider flop must be declared as a generated clock in the flow.
    ottra_reset_sync tx_reset_sync (.clk(tx_clk), .reset_n(reset_n), .sync_reset_n(tx_reset_n));

    // Keep a data copy of the divider, so that no clock net feeds logic
    logic low_byte;

    always_ff @(posedge tx_clk or negedge tx_reset_n) begin
        if (!tx_reset_n) begin
            word_clk <= 1'b0;
            low_byte <= 1'b0;
        end else begin
            word_clk <= !word_clk;
            low_byte <= !low_byte;
        end
    end

    ottra_reset_sync word_reset_sync (.clk(word_clk), .reset_n(reset_n), .sync_reset_n(word_reset_n));

    // Sideband from the chiplet
    logic [9:0] sideband;
    logic       far_ready;
    logic       request;
    logic       acknowledge;
    logic [2:0] requested_pattern;
    logic [4:0] requested_failed_lane;

    ottra_sync #(.WIDTH(10), .RESET_VALUE(10'h3E0)) sideband_sync (
        .clk(word_clk), .reset_n(word_reset_n), .in(sb_in), .out(sideband));

    assign far_ready = sideband[0];
    assign request = sideband[1];
    assign requested_pattern = sideband[4:2];
    assign requested_failed_lane = sideband[9:5];

    // Control register
    logic idle_request;
    logic idle_request_last;

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) idle_request <= 1'b0;
        else if (reg_write && reg_addr == 8'h00) idle_request <= reg_wdata[0];
    end

    // Take the pattern and repair map under the handshake
    // A reset clears acknowledge, and the chiplet resends both when it sees
    // ready rise, so the map is read again after every reset of this die.
    logic [2:0] pattern;
    logic [2:0] next_pattern;
    logic [4:0] failed_lane;
    logic [3:0] preamble_count;
    logic       marker_due;
    logic       payload;
    logic [2:0] frame_count;

    always_comb begin
        next_pattern = pattern;
        if (!far_ready) next_pattern = PATTERN_OFF;
        else if (request != acknowledge) next_pattern = requested_pattern;
        // Restart the clock at once on a local wake, ahead of the chiplet
        else if (idle_request_last && !idle_request && pattern == PATTERN_OFF) next_pattern = PATTERN_USER;
    end

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            acknowledge <= 1'b0;
            pattern <= PATTERN_OFF;
            failed_lane <= NO_FAILED_LANE;
            idle_request_last <= 1'b0;
            preamble_count <= '0;
            marker_due <= 1'b0;
            payload <= 1'b0;
            frame_count <= '0;
        end else begin
            idle_request_last <= idle_request;
            frame_count <= frame_count + 1'b1;
            pattern <= next_pattern;

            if (far_ready && request != acknowledge) begin
                acknowledge <= request;
                failed_lane <= requested_failed_lane;
            end

            // Send the preamble and marker ahead of each payload
            if (next_pattern != pattern) begin
                preamble_count <= (next_pattern == PATTERN_USER) ? 4'(PREAMBLE_WORDS) : 4'd0;
                marker_due <= 1'b1;
                payload <= 1'b0;
            end else if (preamble_count != 0) begin
                preamble_count <= preamble_count - 1'b1;
            end else if (marker_due && (pattern != PATTERN_USER || frame_count[1:0] == 2'd0)) begin
                marker_due <= 1'b0;
                payload <= 1'b1;
            end
        end
    end

    // Ready, held low by reset
    logic ready;

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) ready <= 1'b0;
        else ready <= 1'b1;
    end

    assign sb_out = {idle_request, acknowledge, ready};

    // PRBS generators, restarted behind each marker
    logic [15:0] prbs7_word;
    logic [15:0] prbs15_word;

    ottra_prbs prbs (.clk(word_clk), .reset_n(word_reset_n), .run(payload),
                     .prbs7_word(prbs7_word), .prbs15_word(prbs15_word));

    // Choose the word common to every lane
    logic [15:0] common_word;
    logic        user_words;

    always_comb begin
        user_words = 1'b0;
        case (pattern)
            PATTERN_OFF, PATTERN_IDLE: common_word = IDLE_WORD;
            PATTERN_CLOCK: common_word = CLOCK_WORD;
            PATTERN_FRAMING: common_word = FRAMING_WORD;
            PATTERN_ALIGNMENT: common_word = (frame_count == 0) ? MARKER_WORD : FRAMING_WORD;
            PATTERN_PRBS7: common_word = payload ? prbs7_word : MARKER_WORD;
            PATTERN_PRBS15: common_word = payload ? prbs15_word : MARKER_WORD;
            PATTERN_USER: begin
                // Send the marker on a fixed phase of the frame count, so the chiplet can
                // tell a word of latency lost in a wake from its FIFO restart
                common_word = (preamble_count != 0 || frame_count[1:0] != 2'd0) ? FRAMING_WORD : MARKER_WORD;
                user_words = payload;
            end
        endcase
    end

    // Repair mux and lane words
    // PRBS is inverted on odd lanes, so neighbours do not switch in phase.
    logic [15:0] lane_word [LANES];
    logic        lanes_on;

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            for (int p = 0; p < LANES; p++) lane_word[p] <= IDLE_WORD;
            lanes_on <= 1'b0;
        end else begin
            lanes_on <= pattern != PATTERN_OFF;
            for (int p = 0; p < LANES; p++) begin
                if (!user_words) begin
                    lane_word[p] <= (p % 2 == 1 && (pattern == PATTERN_PRBS7 || pattern == PATTERN_PRBS15) && payload)
                                    ? ~common_word : common_word;
                end else if (5'(p) < failed_lane) begin
                    lane_word[p] <= (p < LOGICAL_LANES) ? user_data[16*p +: 16] : CLOCK_WORD;
                end else if (5'(p) == failed_lane) begin
                    lane_word[p] <= CLOCK_WORD;
                end else begin
                    lane_word[p] <= user_data[16*(p-1) +: 16];
                end
            end
        end
    end

    // Gearbox to 8 bits at 250 MHz, low byte first
    always_ff @(posedge tx_clk or negedge tx_reset_n) begin
        if (!tx_reset_n) begin
            tx_d <= '1;
            tx_en <= '0;
            clk_en <= 1'b0;
        end else begin
            for (int p = 0; p < LANES; p++) tx_d[8*p +: 8] <= low_byte ? lane_word[p][7:0] : lane_word[p][15:8];
            tx_en <= {LANES{lanes_on}};
            clk_en <= lanes_on;
        end
    end

    // Status, high from the first user word taken
    assign link_up = user_words;

    // Register read
    always_comb begin
        case (reg_addr)
            8'h00: reg_rdata = {15'd0, idle_request};
            8'h01: reg_rdata = {5'd0, link_up, far_ready, pattern, 1'b0, failed_lane};
            default: reg_rdata = 16'd0;
        endcase
    end

endmodule
