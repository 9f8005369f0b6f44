// OTTRA training sequencer

module ottra_rx_sequencer
    import ottra_pkg::*;
(
    input  logic         word_clk,
    input  logic         word_reset_n,

    input  logic         far_ready,
    input  logic         far_idle,
    input  logic         acknowledge,
    input  logic         retrain,
    input  logic         idle_request,
    input  logic         check_prbs15,
    input  logic         clock_lost,

    input  logic         dll_locked,
    input  logic         dll_failed,
    input  logic [16:0]  deskew_locked,
    input  logic [16:0]  eq_settled,
    input  logic [16:0]  eq_top,
    input  logic [16:0]  framed,
    input  logic [16:0]  marker,
    input  logic [16:0]  arrived,
    input  logic [16:0]  errors_seen,

    output logic         ready,
    output logic         request,
    output logic [2:0]   pattern,
    output logic [4:0]   failed_lane,

    output logic         lanes_on,
    output logic         dividers_on,
    output logic         fifo_run,
    output logic         dll_sweep,
    output logic         dll_track,
    output logic         dll_run,
    output logic         pairing_clear,
    output logic         pairing_sample,
    output logic         deskew_run,
    output logic         deskew_restart,
    output logic         eq_run,
    output logic         eq_restart,
    output logic         eq_window_end,
    output logic [16:0]  eq_raise,
    output logic         frame_restart,
    output logic         frame_search,
    output logic         align_arm,
    output logic [2:0]   align_count,
    output logic         align_apply,
    output logic [2:0]   align_latest,
    output logic         check_clear,
    output logic         check_run,
    output logic [15:0]  expected,

    output logic         user_valid,
    output logic         link_up,
    output logic         link_error,
    output logic [16:0]  lane_failed,
    output logic [16:0]  reach_error,
    output logic [4:0]   step,
    output logic [3:0]   timeouts
);

    typedef enum logic [4:0] {
        WAIT_READY,
        BIAS,
        DLL,
        PAIRING,
        DESKEW,
        FRAMING,
        ALIGNMENT,
        EQUALISER,
        CHECK,
        REPAIR,
        START,
        UP,
        IDLE,
        WAKE,
        LOST,
        FAILED,
        RAISE
    } step_t;

    // Step lengths and time-outs in word clocks
    localparam logic [9:0] BIAS_CLOCKS = 10'd16;
    localparam logic [9:0] VREF_CLOCKS = 10'd5;
    localparam logic [9:0] DLL_TIMEOUT = 10'd256;
    localparam logic [9:0] PAIRING_CLOCKS = 10'd8;
    localparam logic [9:0] DESKEW_TIMEOUT = 10'd512;
    localparam logic [9:0] FRAMING_TIMEOUT = 10'd64;
    localparam logic [9:0] ALIGNMENT_TIMEOUT = 10'd64;
    localparam logic [9:0] EQ_TIMEOUT = 10'd768;
    localparam logic [9:0] CHECK_WORDS = 10'd64;
    localparam logic [9:0] WAKE_TIMEOUT = 10'd64;

    step_t       state;
    logic [9:0]  clocks;
    logic        keep_codes;
    logic        sent;
    logic        payload_soon;
    logic        payload;
    logic        aligning;
    logic        align_started;
    logic [4:0]  eq_window;
    logic [9:0]  checked;
    logic [16:0] good;
    logic        handshake_done;
    logic        local_wake;
    logic        second_check;
    logic        second_search;
    logic [2:0]  quiet;

    assign handshake_done = sent && acknowledge == request;
    assign step = state;

    // Send a pattern over the sideband
    logic       send;
    logic [2:0] send_pattern;

    always_comb begin
        send = 1'b0;
        send_pattern = pattern;
        case (state)
            BIAS: begin send = !sent; send_pattern = PATTERN_IDLE; end
            DLL: begin send = !sent; send_pattern = PATTERN_CLOCK; end
            FRAMING: begin send = !sent; send_pattern = PATTERN_FRAMING; end
            ALIGNMENT: begin send = !sent; send_pattern = PATTERN_ALIGNMENT; end
            EQUALISER: begin send = !sent; send_pattern = check_prbs15 ? PATTERN_PRBS7 : PATTERN_PRBS15; end
            CHECK: begin send = !sent; send_pattern = check_prbs15 ? PATTERN_PRBS15 : PATTERN_PRBS7; end
            START, WAKE: begin send = !sent; send_pattern = PATTERN_USER; end
            IDLE: begin send = !sent; send_pattern = PATTERN_OFF; end
            // Send no marker here, because one still in flight would be taken by the check's alignment
            RAISE: begin send = !sent; send_pattern = PATTERN_FRAMING; end
            default: ;
        endcase
    end

    // Lane alignment on the marker
    // Apply in the same clock as the last arrival, so that every lane gives its
    // first payload word two clocks later.
    logic all_arrived;
    logic [2:0] align_limit;

    logic       listening;
    logic       arrived_before;
    logic [1:0] phase;
    logic [1:0] start_phase;
    logic       phase_due;

    // Ignore the clock of the arm pulse, in which the lanes still show the last arrival
    // and the count still holds the last time-out
    assign listening = aligning && !align_arm && (state != ALIGNMENT || quiet[2]);
    assign all_arrived = listening && ((arrived | marker) & good) == good && good != 0;
    // Start user words one clock after the last arrival, and after a wake on the
    // phase noted then, so a FIFO restart one word off leaves the latency as it was
    assign phase_due = state == START ? arrived_before : state == WAKE ? phase == start_phase : 1'b1;
    // Time out three words after the first marker while training, because a later apply would wrap
    // the two-bit delays and shift every lane against the payload start
    assign align_limit = (state == ALIGNMENT || state == CHECK) ? 3'd3 : 3'd7;
    assign align_apply = (all_arrived && phase_due) || (listening && align_started && align_count == align_limit);
    assign align_latest = align_count;

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            phase <= '0;
            start_phase <= '0;
            arrived_before <= 1'b0;
        end else begin
            phase <= phase + 1'b1;
            arrived_before <= all_arrived && !align_arm;
            if (align_apply && state == START) start_phase <= phase;
        end
    end

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            align_count <= '0;
            align_started <= 1'b0;
        end else if (align_arm) begin
            align_count <= '0;
            align_started <= 1'b0;
        end else if (listening) begin
            if (align_started && align_count != 3'd7) align_count <= align_count + 1'b1;
            else if (|(marker & good)) begin
                align_started <= 1'b1;
                align_count <= 3'd1;
            end
        end
    end

    // Wait for four words without a marker before listening to the repeating frame
    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) quiet <= '0;
        else if (align_arm) quiet <= '0;
        else if (!quiet[2]) quiet <= |(marker & good) ? 3'd0 : quiet + 1'b1;
    end

    // Expected PRBS words, from the seed at the first payload word
    logic [15:0] prbs7_word;
    logic [15:0] prbs15_word;

    ottra_prbs prbs (.clk(word_clk), .reset_n(word_reset_n), .run(payload),
                     .prbs7_word(prbs7_word), .prbs15_word(prbs15_word));

    assign expected = check_prbs15 ? prbs15_word : prbs7_word;

    assign check_run = state == CHECK && payload && checked < CHECK_WORDS;
    assign user_valid = state == UP && payload;
    assign link_up = user_valid;
    assign eq_window_end = eq_window == 5'd31;

    // Count failed lanes for the repair
    logic [4:0] first_failed;
    logic       second_failed;

    always_comb begin
        first_failed = NO_FAILED_LANE;
        second_failed = 1'b0;
        for (int p = LANES - 1; p >= 0; p--) begin
            if (lane_failed[p]) begin
                if (first_failed != NO_FAILED_LANE) second_failed = 1'b1;
                first_failed = 5'(p);
            end
        end
    end

    // Steps
    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            state <= WAIT_READY;
            clocks <= '0;
            keep_codes <= 1'b0;
            sent <= 1'b0;
            ready <= 1'b0;
            request <= 1'b0;
            pattern <= PATTERN_OFF;
            failed_lane <= NO_FAILED_LANE;
            lanes_on <= 1'b0;
            dividers_on <= 1'b0;
            fifo_run <= 1'b0;
            dll_sweep <= 1'b0;
            dll_track <= 1'b0;
            dll_run <= 1'b0;
            pairing_clear <= 1'b0;
            pairing_sample <= 1'b0;
            deskew_run <= 1'b0;
            deskew_restart <= 1'b0;
            eq_run <= 1'b0;
            eq_restart <= 1'b0;
            eq_window <= '0;
            frame_restart <= 1'b0;
            frame_search <= 1'b0;
            align_arm <= 1'b0;
            aligning <= 1'b0;
            check_clear <= 1'b0;
            checked <= '0;
            payload_soon <= 1'b0;
            payload <= 1'b0;
            link_error <= 1'b0;
            lane_failed <= '0;
            reach_error <= '0;
            good <= '1;
            timeouts <= '0;
            local_wake <= 1'b0;
            second_check <= 1'b0;
            second_search <= 1'b0;
            eq_raise <= '0;
        end else begin
            ready <= 1'b1;
            clocks <= clocks + 1'b1;
            dll_sweep <= 1'b0;
            dll_track <= 1'b0;
            pairing_clear <= 1'b0;
            pairing_sample <= 1'b0;
            deskew_restart <= 1'b0;
            eq_restart <= 1'b0;
            frame_restart <= 1'b0;
            align_arm <= 1'b0;
            check_clear <= 1'b0;
            payload_soon <= align_apply;
            payload <= payload ? !align_arm : payload_soon;
            eq_window <= eq_run ? eq_window + 1'b1 : 5'd0;
            if (payload && state == CHECK) checked <= checked + 1'b1;

            if (send && acknowledge == request) begin
                pattern <= send_pattern;
                request <= !request;
                sent <= 1'b1;
            end

            if (align_apply) aligning <= 1'b0;

            // Give up the lanes that missed the marker, during training only
            if (align_apply && state == ALIGNMENT) begin
                lane_failed <= lane_failed | (good & ~(arrived | marker));
                good <= good & (arrived | marker);
            end

            // Loss of the far die stops the loops in this same clock and retrains
            if (state != WAIT_READY && state != FAILED && !far_ready) begin
                deskew_run <= 1'b0;
                eq_run <= 1'b0;
                dll_run <= 1'b0;
                state <= LOST;
            end else if (retrain) begin
                state <= WAIT_READY;
                keep_codes <= 1'b0;
            end else begin
                case (state)
                    WAIT_READY: begin
                        lanes_on <= 1'b0;
                        fifo_run <= 1'b0;
                        deskew_run <= 1'b0;
                        eq_run <= 1'b0;
                        dll_run <= 1'b0;
                        frame_search <= 1'b0;
                        aligning <= 1'b0;
                        payload <= 1'b0;
                        if (!keep_codes) dividers_on <= 1'b0;
                        if (far_ready) begin
                            state <= BIAS;
                            clocks <= '0;
                            sent <= 1'b0;
                            lane_failed <= '0;
                            reach_error <= '0;
                            good <= '1;
                            link_error <= 1'b0;
                            second_check <= 1'b0;
                            second_search <= 1'b0;
                        end
                    end

                    BIAS: begin
                        if (!handshake_done) clocks <= '0;
                        else lanes_on <= 1'b1;
                        if (handshake_done && clocks == BIAS_CLOCKS) begin
                            dividers_on <= 1'b1;
                            state <= DLL;
                            clocks <= '0;
                            sent <= 1'b0;
                            if (keep_codes) dll_track <= 1'b1;
                            else dll_sweep <= 1'b1;
                        end
                    end

                    DLL: begin
                        if (clocks == 10'd4) fifo_run <= 1'b1;
                        if (dll_failed || clocks == DLL_TIMEOUT) begin
                            timeouts <= timeouts + 1'b1;
                            state <= FAILED;
                        end else if (dll_locked && handshake_done && clocks > 10'd8) begin
                            dll_run <= 1'b1;
                            pairing_clear <= 1'b1;
                            state <= PAIRING;
                            clocks <= '0;
                        end
                    end

                    PAIRING: begin
                        pairing_sample <= clocks < PAIRING_CLOCKS;
                        if (clocks == PAIRING_CLOCKS + 10'd1) begin
                            deskew_restart <= 1'b1;
                            deskew_run <= 1'b1;
                            state <= DESKEW;
                            clocks <= '0;
                        end
                    end

                    DESKEW: begin
                        if (clocks > 10'd2 && (deskew_locked & good) == good) begin
                            state <= FRAMING;
                            clocks <= '0;
                            sent <= 1'b0;
                        end else if (clocks == DESKEW_TIMEOUT) begin
                            timeouts <= timeouts + 1'b1;
                            lane_failed <= lane_failed | (good & ~deskew_locked);
                            good <= good & deskew_locked;
                            state <= FRAMING;
                            clocks <= '0;
                            sent <= 1'b0;
                        end
                    end

                    FRAMING: begin
                        if (!handshake_done) begin
                            clocks <= '0;
                        end else if (clocks == 10'd0) begin
                            frame_restart <= 1'b1;
                        end else begin
                            frame_search <= 1'b1;
                            if (clocks == 10'd16) eq_raise <= '0;
                            if ((framed & good) != good && clocks == FRAMING_TIMEOUT && !second_search) begin
                                // Search again at the top equaliser code before giving a lane up
                                eq_raise <= good & ~framed & ~eq_top;
                                second_search <= 1'b1;
                                clocks <= 10'd1;
                            end else if ((framed & good) == good || clocks == FRAMING_TIMEOUT) begin
                                if ((framed & good) != good) timeouts <= timeouts + 1'b1;
                                lane_failed <= lane_failed | (good & ~framed);
                                reach_error <= reach_error | (good & ~framed & eq_top);
                                good <= good & framed;
                                state <= ALIGNMENT;
                                clocks <= '0;
                                sent <= 1'b0;
                            end
                        end
                    end

                    ALIGNMENT: begin
                        if (!handshake_done) begin
                            clocks <= '0;
                        end else if (clocks == 10'd0) begin
                            align_arm <= 1'b1;
                            aligning <= 1'b1;
                        end else if (align_apply) begin
                            state <= EQUALISER;
                            clocks <= '0;
                            sent <= 1'b0;
                        end else if (clocks == ALIGNMENT_TIMEOUT) begin
                            timeouts <= timeouts + 1'b1;
                            state <= FAILED;
                        end
                    end

                    EQUALISER: begin
                        if (!handshake_done) begin
                            clocks <= '0;
                        end else if (clocks == 10'd0) begin
                            eq_restart <= 1'b1;
                            eq_run <= 1'b1;
                        end else if ((eq_settled & good) == good || clocks == EQ_TIMEOUT) begin
                            if ((eq_settled & good) != good) timeouts <= timeouts + 1'b1;
                            eq_run <= 1'b0;
                            state <= CHECK;
                            clocks <= '0;
                            sent <= 1'b0;
                        end
                    end

                    CHECK: begin
                        if (!handshake_done) begin
                            clocks <= '0;
                        end else if (clocks == 10'd0) begin
                            align_arm <= 1'b1;
                            aligning <= 1'b1;
                            check_clear <= 1'b1;
                            checked <= '0;
                        end else if (checked == CHECK_WORDS && !second_check && (good & errors_seen & ~eq_top) != 0) begin
                            // Check again at the top equaliser code wherever errors remain
                            eq_raise <= good & errors_seen & ~eq_top;
                            second_check <= 1'b1;
                            state <= RAISE;
                            clocks <= '0;
                            sent <= 1'b0;
                            payload <= 1'b0;
                        end else if (checked == CHECK_WORDS) begin
                            // A lane with errors at the top equaliser code is out of reach
                            lane_failed <= lane_failed | (good & errors_seen);
                            reach_error <= reach_error | (good & errors_seen & eq_top);
                            good <= good & ~errors_seen;
                            state <= REPAIR;
                            payload <= 1'b0;
                        end else if (clocks == CHECK_WORDS + ALIGNMENT_TIMEOUT && !payload) begin
                            timeouts <= timeouts + 1'b1;
                            state <= FAILED;
                        end
                    end

                    RAISE: begin
                        if (clocks == 10'd16) eq_raise <= '0;
                        if (handshake_done && clocks > 10'd16) begin
                            state <= CHECK;
                            clocks <= '0;
                            sent <= 1'b0;
                        end
                    end

                    REPAIR: begin
                        if (second_failed || first_failed < 5'd16 && lane_failed[16]) begin
                            state <= FAILED;
                        end else begin
                            failed_lane <= (first_failed < 5'd16) ? first_failed : NO_FAILED_LANE;
                            state <= START;
                            clocks <= '0;
                            sent <= 1'b0;
                        end
                    end

                    START, WAKE: begin
                        if (state == WAKE) begin
                            // Count from the handshake when this die woke the link
                            if (local_wake && !handshake_done) clocks <= '0;

                            // Hold the receive clocks off until vref has settled
                            if (clocks == VREF_CLOCKS) lanes_on <= 1'b1;
                            if (clocks == VREF_CLOCKS + 10'd3) begin
                                fifo_run <= 1'b1;
                                frame_restart <= 1'b1;
                            end
                            if (clocks == VREF_CLOCKS + 10'd4) begin
                                frame_search <= 1'b1;
                                align_arm <= 1'b1;
                                aligning <= 1'b1;
                            end
                        end else if (handshake_done && !aligning && !payload && clocks < 10'd2) begin
                            align_arm <= 1'b1;
                            aligning <= 1'b1;
                        end
                        if (align_apply && !(all_arrived && phase_due && align_count <= 3'd3)) begin
                            // A lane missed the marker, so words would be misaligned
                            timeouts <= timeouts + 1'b1;
                            state <= WAIT_READY;
                        end else if (payload) begin
                            keep_codes <= 1'b1;
                            state <= UP;
                            clocks <= '0;
                        end else if (clocks == WAKE_TIMEOUT) begin
                            timeouts <= timeouts + 1'b1;
                            keep_codes <= 1'b1;
                            state <= WAIT_READY;
                        end
                        if (!handshake_done && state == START) clocks <= '0;
                    end

                    UP: begin
                        // Codes stay frozen through a wake until the first user words are out
                        if (clocks == 10'd16) begin
                            deskew_run <= 1'b1;
                            dll_run <= 1'b1;
                        end

                        if (clock_lost) begin
                            deskew_run <= 1'b0;
                            dll_run <= 1'b0;
                            state <= LOST;
                        end else if (far_idle || idle_request) begin
                            deskew_run <= 1'b0;
                            dll_run <= 1'b0;
                            local_wake <= !far_idle;
                            state <= IDLE;
                            clocks <= '0;
                            sent <= 1'b0;
                        end
                    end

                    IDLE: begin
                        payload <= 1'b0;
                        deskew_run <= 1'b0;
                        dll_run <= 1'b0;
                        frame_search <= 1'b0;
                        if (handshake_done) begin
                            lanes_on <= 1'b0;
                            fifo_run <= 1'b0;
                        end
                        if (handshake_done && !far_idle && !idle_request && clocks > 10'd4) begin
                            state <= WAKE;
                            clocks <= '0;
                            sent <= 1'b0;
                        end
                    end

                    LOST: begin
                        // Freeze the loops and close the clock gate, keeping every code
                        lanes_on <= 1'b0;
                        fifo_run <= 1'b0;
                        deskew_run <= 1'b0;
                        eq_run <= 1'b0;
                        dll_run <= 1'b0;
                        payload <= 1'b0;
                        state <= WAIT_READY;
                    end

                    FAILED: begin
                        link_error <= 1'b1;
                        payload <= 1'b0;
                    end

                    default: state <= WAIT_READY;
                endcase
            end
        end
    end

endmodule
