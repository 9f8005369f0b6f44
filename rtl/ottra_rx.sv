// OTTRA I/O chiplet logic

module ottra_rx
    import ottra_pkg::*;
(
    input  logic              word_clk,
    input  logic              reset_n,

    input  logic [16:0]       rx_clk,
    input  logic [16:0]       rx_clkx,
    input  logic [17*8-1:0]   rx_d,
    input  logic [17*8-1:0]   rx_e,
    input  logic [16:0]       pd,
    input  logic [16:0]       pairing,

    output logic [17*15-1:0]  eq,
    output logic [17*128-1:0] dsk,
    output logic [127:0]      qd,
    output logic [16:0]       en,
    output logic [16:0]       rstb,

    output logic [16*16-1:0]  user_data,
    output logic              user_valid,

    input  logic [2:0]        sb_in,
    output logic [9:0]        sb_out,

    input  logic [7:0]        reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0]       reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic              reg_write,
    output logic [15:0]       reg_rdata,

    output logic              link_up,
    output logic              link_error
);

    logic word_reset_n;

    ottra_reset_sync word_reset_sync (.clk(word_clk), .reset_n(reset_n), .sync_reset_n(word_reset_n));

    // Sideband from the core die
    logic [2:0] sideband;
    logic       far_ready;
    logic       acknowledge;
    logic       far_idle;

    ottra_sync #(.WIDTH(3)) sideband_sync (.clk(word_clk), .reset_n(word_reset_n), .in(sb_in), .out(sideband));

    assign far_ready = sideband[0];
    assign acknowledge = sideband[1];
    assign far_idle = sideband[2];

    // Control registers
    logic       retrain;
    logic       idle_request;
    logic       check_prbs15;
    logic       pairing_invert;
    logic [7:0] ui_default;
    logic [4:0] bank_lane;

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            retrain <= 1'b0;
            idle_request <= 1'b0;
            check_prbs15 <= 1'b0;
            pairing_invert <= 1'b0;
            ui_default <= 8'd93;
            bank_lane <= 5'd8;
        end else begin
            retrain <= 1'b0;
            if (reg_write && reg_addr == 8'h00) begin
                retrain <= reg_wdata[0];
                idle_request <= reg_wdata[1];
                check_prbs15 <= reg_wdata[2];
                pairing_invert <= reg_wdata[3];
            end
            if (reg_write && reg_addr == 8'h08) ui_default <= reg_wdata[7:0];
            if (reg_write && reg_addr == 8'h09) bank_lane <= (reg_wdata[4:0] < 5'(LANES)) ? reg_wdata[4:0] : 5'd8;
        end
    end

    // Sequencer controls
    logic        lanes_on;
    logic        dividers_on;
    logic        fifo_run;
    logic        dll_sweep;
    logic        dll_track;
    logic        dll_run;
    logic        pairing_clear;
    logic        pairing_sample;
    logic        deskew_run;
    logic        deskew_restart;
    logic        eq_run;
    logic        eq_restart;
    logic        eq_window_end;
    logic [16:0] eq_raise;
    logic        frame_restart;
    logic        frame_search;
    logic        align_arm;
    logic [2:0]  align_count;
    logic        align_apply;
    logic [2:0]  align_latest;
    logic        check_clear;
    logic        check_run;
    logic [15:0] expected;
    logic        ready;
    logic        request;
    logic [2:0]  pattern;
    logic [4:0]  failed_lane;
    logic [16:0] lane_failed;
    logic [16:0] reach_error;
    logic [4:0]  step;
    logic [3:0]  timeouts;
    logic        training_failed;

    // Lane results
    logic [7:0]  dsk_value [LANES];
    logic [3:0]  eq_value [LANES];
    logic [7:0]  errors [LANES];
    logic [10:0] slips [LANES];
    logic [1:0]  delay [LANES];
    logic [15:0] aligned_word [LANES];
    logic [16:0] stalled;
    logic [16:0] pairing_value;
    logic [16:0] deskew_locked;
    logic [16:0] eq_settled;
    logic [16:0] eq_top;
    logic [16:0] framed;
    logic [16:0] marker;
    logic [16:0] arrived;
    logic [16:0] errors_seen;

    // Bank DLL
    logic       dll_locked;
    logic       dll_failed;
    logic [7:0] qd_value;
    logic [7:0] ui_units;
    logic [1:0] lock_points;
    logic [7:0] first_lock;

    ottra_dll dll (
        .word_clk(word_clk), .word_reset_n(word_reset_n), .pd(pd[bank_lane]),
        .sweep(dll_sweep), .track(dll_track), .run(dll_run), .ui_default(ui_default),
        .qd(qd), .qd_value(qd_value), .locked(dll_locked), .failed(dll_failed),
        .ui_units(ui_units), .lock_points(lock_points), .first_lock(first_lock));

    // Physical lanes
    for (genvar p = 0; p < LANES; p++) begin : lane
        ottra_rx_lane #(.LANE(p)) logic_lane (
            .rx_clk(rx_clk[p]), .rx_clkx(rx_clkx[p]), .reset_n(reset_n),
            .rx_d(rx_d[8*p +: 8]), .rx_e(rx_e[8*p +: 8]), .pairing(pairing[p]),
            .word_clk(word_clk), .word_reset_n(word_reset_n),
            .fifo_run(fifo_run),
            .pairing_clear(pairing_clear), .pairing_sample(pairing_sample), .pairing_invert(pairing_invert),
            .deskew_run(deskew_run), .deskew_restart(deskew_restart), .ui_units(ui_units),
            .eq_run(eq_run), .eq_restart(eq_restart), .eq_window_end(eq_window_end), .eq_raise(eq_raise[p]),
            .frame_restart(frame_restart), .frame_search(frame_search),
            .align_arm(align_arm), .align_count(align_count), .align_apply(align_apply), .align_latest(align_latest),
            .check_clear(check_clear), .check_run(check_run), .expected(expected),
            .dsk(dsk[128*p +: 128]), .dsk_value(dsk_value[p]),
            .eq(eq[15*p +: 15]), .eq_value(eq_value[p]),
            .stalled(stalled[p]), .pairing_value(pairing_value[p]),
            .deskew_locked(deskew_locked[p]), .eq_settled(eq_settled[p]),
            .framed(framed[p]), .slips(slips[p]), .marker(marker[p]), .arrived(arrived[p]),
            .delay(delay[p]), .aligned_word(aligned_word[p]), .errors(errors[p]));

        assign eq_top[p] = eq[15*p + 14];
        assign errors_seen[p] = errors[p] != 0;
    end

    ottra_rx_sequencer sequencer (
        .word_clk(word_clk), .word_reset_n(word_reset_n),
        .far_ready(far_ready), .far_idle(far_idle), .acknowledge(acknowledge),
        .retrain(retrain), .idle_request(idle_request), .check_prbs15(check_prbs15),
        .clock_lost(stalled[bank_lane]),
        .dll_locked(dll_locked), .dll_failed(dll_failed),
        .deskew_locked(deskew_locked), .eq_settled(eq_settled), .eq_top(eq_top),
        .framed(framed), .marker(marker), .arrived(arrived), .errors_seen(errors_seen),
        .ready(ready), .request(request), .pattern(pattern), .failed_lane(failed_lane),
        .lanes_on(lanes_on), .dividers_on(dividers_on), .fifo_run(fifo_run),
        .dll_sweep(dll_sweep), .dll_track(dll_track), .dll_run(dll_run),
        .pairing_clear(pairing_clear), .pairing_sample(pairing_sample),
        .deskew_run(deskew_run), .deskew_restart(deskew_restart),
        .eq_run(eq_run), .eq_restart(eq_restart), .eq_window_end(eq_window_end), .eq_raise(eq_raise),
        .frame_restart(frame_restart), .frame_search(frame_search),
        .align_arm(align_arm), .align_count(align_count), .align_apply(align_apply), .align_latest(align_latest),
        .check_clear(check_clear), .check_run(check_run), .expected(expected),
        .user_valid(user_valid), .link_up(link_up), .link_error(training_failed),
        .lane_failed(lane_failed), .reach_error(reach_error), .step(step), .timeouts(timeouts));

    // Flag a reach error even when a repair covers the lane
    assign link_error = training_failed || reach_error != 0;

    assign sb_out = {failed_lane, pattern, request, ready};
    assign en = {LANES{lanes_on}};
    assign rstb = {LANES{dividers_on}};

    // Repair demux
    always_comb begin
        for (int i = 0; i < LOGICAL_LANES; i++) begin
            user_data[16*i +: 16] = (5'(i) < failed_lane) ? aligned_word[i] : aligned_word[i + 1];
        end
    end

    // Register read
    logic [4:0] selected;

    assign selected = (reg_addr[4:0] < 5'(LANES)) ? reg_addr[4:0] : 5'd0;

    always_comb begin
        reg_rdata = 16'd0;
        casez (reg_addr)
            8'h00: reg_rdata = {12'd0, pairing_invert, check_prbs15, idle_request, 1'b0};
            8'h01: reg_rdata = {3'd0, step, 4'd0, dll_failed, dll_locked, training_failed, link_up};
            8'h02: reg_rdata = lane_failed[15:0];
            8'h03: reg_rdata = {reach_error[16], lane_failed[16], 9'd0, failed_lane};
            8'h04: reg_rdata = reach_error[15:0];
            8'h05: reg_rdata = {6'd0, lock_points, qd_value};
            8'h06: reg_rdata = {8'd0, first_lock};
            8'h07: reg_rdata = {8'd0, ui_units};
            8'h08: reg_rdata = {8'd0, ui_default};
            8'h09: reg_rdata = {11'd0, bank_lane};
            8'h0A: reg_rdata = {12'd0, timeouts};
            8'b001?_????: reg_rdata = {8'd0, dsk_value[selected]};
            8'b010?_????: reg_rdata = {12'd0, eq_value[selected]};
            8'b011?_????: reg_rdata = {8'd0, errors[selected]};
            8'b100?_????: reg_rdata = {pairing_value[selected], 2'd0, delay[selected], slips[selected]};
            8'b101?_????: reg_rdata = {11'd0, stalled[selected], arrived[selected], framed[selected],
                                       eq_settled[selected], deskew_locked[selected]};
            default: reg_rdata = 16'd0;
        endcase
    end

endmodule
