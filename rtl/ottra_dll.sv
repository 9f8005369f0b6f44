// Bank DLL on the quadrature code

module ottra_dll (
    input  logic         word_clk,
    input  logic         word_reset_n,
    input  logic         pd,
    input  logic         sweep,
    input  logic         track,
    input  logic         run,
    input  logic [7:0]   ui_default,

    output logic [127:0] qd,
    output logic [7:0]   qd_value,
    output logic         locked,
    output logic         failed,
    output logic [7:0]   ui_units,
    output logic [1:0]   lock_points,
    output logic [7:0]   first_lock
);

    // pd reaches the counter two clocks after the code that set it
    localparam logic [7:0] LATENCY = 8'd2;
    localparam logic [7:0] MIDDLE = 8'd64;
    localparam logic [7:0] LOWEST = 8'd28;
    localparam logic [7:0] HIGHEST = 8'd99;

    typedef enum logic [2:0] {
        IDLE,
        DESCEND,
        SWEEP,
        RETURN,
        TRACK
    } state_t;

    state_t     state;
    logic       pd_sync;
    logic       pd_last;
    logic       up;
    logic       down;
    logic [7:0] target;
    logic       have_target;
    logic [7:0] second_lock;
    logic [3:0] track_count;
    logic [4:0] track_ones;
    logic [7:0] lock_code;
    logic       lock_seen;
    logic       lock_usable;
    logic [7:0] lock_distance;
    logic [7:0] target_distance;

    ottra_sync pd_synchroniser (.clk(word_clk), .reset_n(word_reset_n), .in(pd), .out(pd_sync));

    ottra_thermometer #(.UNITS(128), .RESET_CODE(0)) quadrature_code (
        .clk(word_clk), .reset_n(word_reset_n), .up(up), .down(down), .code(qd), .value(qd_value));

    // Note a lock point where pd rises with the delay
    assign lock_code = qd_value - LATENCY;
    assign lock_seen = state == SWEEP && pd_sync && !pd_last && qd_value >= LATENCY;
    assign lock_usable = lock_code >= LOWEST && lock_code <= HIGHEST;
    assign lock_distance = (lock_code >= MIDDLE) ? lock_code - MIDDLE : MIDDLE - lock_code;
    assign target_distance = (target >= MIDDLE) ? target - MIDDLE : MIDDLE - target;

    always_comb begin
        up = 1'b0;
        down = 1'b0;
        case (state)
            DESCEND: down = 1'b1;
            SWEEP: up = !lock_seen || lock_code < MIDDLE;
            RETURN: begin
                up = qd_value < target;
                down = qd_value > target;
            end
            TRACK: begin
                // Step only when 14 of 16 samples agree, so that a locked DLL rarely moves
                if (run && track_count == 4'd15) begin
                    up = track_ones + 5'(pd_sync) <= 5'd2;
                    down = track_ones + 5'(pd_sync) >= 5'd14;
                end
            end
            default: ;
        endcase
    end

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            state <= IDLE;
            pd_last <= 1'b0;
            target <= '0;
            have_target <= 1'b0;
            lock_points <= '0;
            first_lock <= '0;
            second_lock <= '0;
            track_count <= '0;
            track_ones <= '0;
            locked <= 1'b0;
            failed <= 1'b0;
        end else begin
            pd_last <= pd_sync;

            if (sweep) begin
                state <= DESCEND;
                have_target <= 1'b0;
                lock_points <= '0;
                locked <= 1'b0;
                failed <= 1'b0;
            end else if (track) begin
                state <= TRACK;
                locked <= 1'b1;
                failed <= 1'b0;
                track_count <= '0;
                track_ones <= '0;
            end else begin
                case (state)
                    IDLE: ;

                    DESCEND: if (qd_value <= 8'd1) state <= SWEEP;

                    SWEEP: begin
                        if (lock_seen) begin
                            if (lock_points == 2'd0) first_lock <= lock_code;
                            if (lock_points == 2'd1) second_lock <= lock_code;
                            if (lock_points != 2'd3) lock_points <= lock_points + 1'b1;
                            if (lock_usable && (!have_target || lock_distance < target_distance)) begin
                                target <= lock_code;
                                have_target <= 1'b1;
                            end
                        end

                        // Stop at the first lock point above mid-range, since later ones lie farther out
                        if ((lock_seen && lock_code >= MIDDLE) || qd_value == 8'd127) begin
                            if (have_target || (lock_seen && lock_usable)) begin
                                state <= RETURN;
                            end else begin
                                state <= IDLE;
                                failed <= 1'b1;
                            end
                        end
                    end

                    RETURN: begin
                        if (qd_value == target) begin
                            state <= TRACK;
                            locked <= 1'b1;
                            track_count <= '0;
                            track_ones <= '0;
                        end
                    end

                    TRACK: begin
                        if (run) begin
                            track_count <= track_count + 1'b1;
                            track_ones <= (track_count == 4'd15) ? 5'd0 : track_ones + 5'(pd_sync);
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // Lock points lie one UI of line delay apart
    assign ui_units = (lock_points >= 2'd2) ? second_lock - first_lock : ui_default;

endmodule
