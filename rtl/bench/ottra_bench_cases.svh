// Cases of the logic bench

    task automatic case_training();
        int taken;
        begin_case("training");
        spread_phases();
        $display("  lane skews spread over %0d ps, chiplet released 45 word clocks first", skew_spread() / 1000);
        train("training", -45, -1, RESET_BUDGET, taken);
        reset_word_clocks = taken;
        if (taken >= 0) begin
            hold_good(512, "running after training");
            check(!link_error, "link_error set after a clean training");
            check(failed_lane() == NO_LANE, $sformatf("lane %0d repaired with every lane in reach", failed_lane()));
            check_range("after training");
            check_centre("after training");
        end
        print_codes();
        end_case("training");
    endtask

    task automatic case_reach();
        int taken;
        logic [15:0] flags;
        begin_case("reach");
        $display("  lane 5 beyond the equaliser's reach");
        train("reach", 20, 5, RESET_BUDGET, taken);
        check(model.eq_code[5] == 15, $sformatf("lane 5 ended training at eq %0d, not 15", model.eq_code[5]));
        read_chiplet(8'h04, flags);
        check(flags == 16'h0020, $sformatf("reach errors read %04h, not lane 5 alone", flags));
        check(failed_lane() == 5, $sformatf("lane %0d repaired, not lane 5", failed_lane()));
        if (taken >= 0) hold_good(512, "running on 16 lanes with lane 5 repaired");
        model.beyond_reach[5] = 0;
        end_case("reach");
    endtask

    task automatic case_repair();
        int lanes [3] = '{0, 8, 15};
        int taken;
        logic [15:0] flags;
        begin_case("repair");
        foreach (lanes[i]) begin
            $display("  lane %0d beyond reach", lanes[i]);
            train($sformatf("repair of lane %0d", lanes[i]), 11 + 7 * i, lanes[i], RESET_BUDGET, taken);
            check(failed_lane() == lanes[i], $sformatf("lane %0d repaired, not lane %0d", failed_lane(), lanes[i]));
            read_chiplet(8'h04, flags);
            check(flags == 16'(1 << lanes[i]), $sformatf("reach errors read %04h with lane %0d out of reach", flags, lanes[i]));
            if (taken >= 0) hold_good(256, $sformatf("running with lane %0d repaired", lanes[i]));
        end
        for (int p = 0; p < LANES; p++) model.beyond_reach[p] = 0;
        end_case("repair");
    endtask

    // Idle and wake, with none, one and two forwarded-clock cycles lost at wake and then a
    // different loss on each lane
    task automatic case_wake();
        int taken, changes, worst, total, measured;
        bit good;
        longint start, kept_latency, errors_before;
        codes_t idle_codes, asleep_codes, wake_codes;
        int lanes_before [LOGICAL];
        begin_case("wake");
        train("wake", 30, 3, RESET_BUDGET, taken);
        worst = -1;
        total = 0;
        measured = 0;
        if (taken >= 0) begin
            for (int wake = 0; wake < 4; wake++) begin
                hold_good(64, "running before idle");
                kept_latency = latency;
                errors_before = word_errors;
                lanes_before = lane_errors;

                // Request idle on the core die and take the codes as the chiplet enters idle (step 12)
                write_core(8'h00, 16'h0001);
                start = $time;
                while ((user_valid || rx_reg_rdata[11:8] != 4'd12) && word_clocks_since(start) < 64) begin
                    @(posedge rx_word_clk);
                    #1;
                end
                check(!user_valid, $sformatf("wake %0d: user words still valid 64 word clocks after idle", wake));
                check(rx_reg_rdata[11:8] == 4'd12, $sformatf("wake %0d: chiplet not idle 64 word clocks after the request", wake));
                idle_codes = codes_now();
                word_clocks(40);

                // Lose cycles of the resumed clock
                for (int p = 0; p < LANES; p++) model.wake_drop[p] = (wake < 3) ? wake : (p % 3);
                $display("  wake %0d: %0s", wake, wake < 3 ? $sformatf("%0d forwarded-clock cycles lost", wake)
                                                          : "0, 1 or 2 cycles lost by lane");
                // Wake from the core die, counting from before the register write
                asleep_codes = codes_now();
                start = $time;
                write_core(8'h00, 16'h0000);
                wait_good(start, WAKE_BUDGET, taken, good, wake_codes);
                for (int p = 0; p < LANES; p++) model.wake_drop[p] = 0;
                changes = code_changes(idle_codes, wake_codes);
                check(good, $sformatf("wake %0d: no error-free words after wake", wake));
                check(word_errors == errors_before,
                      $sformatf("wake %0d: %0d wrong user words marked valid, logical lanes%0s", wake,
                                word_errors - errors_before, lanes_in_error(lanes_before)));
                if (good) begin
                    $display("  wake %0d: error-free after %0d word clocks, %0d code units changed", wake, taken, changes);
                    check(taken <= WAKE_BUDGET, $sformatf("wake %0d took %0d word clocks", wake, taken));
                    check(latency == kept_latency,
                          $sformatf("wake %0d: latency %0d words, %0d before idle", wake, latency, kept_latency));
                    if (taken > worst) worst = taken;
                    measured++;
                end
                check(changes == 0, $sformatf("wake %0d changed %0d code units, in idle:%0s, in the wake:%0s", wake,
                                              changes, code_differences(idle_codes, asleep_codes),
                                              code_differences(asleep_codes, wake_codes)));
                check(wake_codes.failed == 3, $sformatf("wake %0d: lane map lost, failed lane %0d", wake, wake_codes.failed));
                total += changes;

                // A failed wake leaves nothing to compare at the next one
                if (!good) break;
            end
        end
        if (measured == 4) begin
            wake_word_clocks = worst;
            wake_code_changes = total;
        end
        for (int p = 0; p < LANES; p++) model.beyond_reach[p] = 0;
        end_case("wake");
    endtask

    // Place every lane's CKE near a bit centre at mid-scale deskew, so that counting cannot tell
    // the pairing, and run with each parity of k. Half a nanosecond more in both the quadrature
    // line and its replica keeps the lock codes and moves CKD by one UI.
    task automatic case_pairing();
        int taken;
        int seen [2];
        longint centre, open, start_cke;
        begin_case("pairing");
        seen = '{0, 0};
        for (int parity = 0; parity < 2; parity++) begin
            restore_tables(tables);
            model.qd_extra_fs = parity * ui_fs;
            centre = model.eye_centre_fs(0, open);
            for (int p = 0; p < LANES; p++) begin
                start_cke = model.arrival_fs + model.dsk_fs[64];
                model.skew_fs[p] = start_cke - centre - ui_fs * (p % 2) + (p * 7 % 11 - 5) * 2000;
            end
            $display("  quadrature line %0d ps longer", model.qd_extra_fs / 1000);
            train($sformatf("pairing, run %0d", parity), 25, -1, RESET_BUDGET, taken);
            if (taken >= 0) begin
                hold_good(256, "running");
                seen[model.pairing_q[0]]++;
                $display("  pairing flop reads %0d (k %0s), CKD %0d ps from a CKE edge against %0d ps in the tables",
                         model.pairing_q[0], model.pairing_q[0] ? "even" : "odd", model.pairing_distance_fs() / 1000,
                         model.pairing_margin_fs / 1000);
            end
        end
        check(seen[0] == 1 && seen[1] == 1, "the two runs did not lock at both parities of k");
        model.qd_extra_fs = 0;
        restore_tables(tables);
        end_case("pairing");
    endtask

    task automatic case_alignment();
        int taken;
        begin_case("alignment");
        spread_skews(ui_fs * 3 / 2);
        model.random_start = 1;
        $display("  lane skews spread over %0d ps, divider phases drawn per lane", skew_spread() / 1000);
        train("alignment", 17, -1, RESET_BUDGET, taken);
        if (taken >= 0) hold_good(512, "running with every logical lane compared in one word");
        restore_tables(tables);
        end_case("alignment");
    endtask

    function automatic int distance(int a, int b);
        return a > b ? a - b : b - a;
    endfunction

    // Ramp the temperature over the whole range after training, checking the lines each word clock
    task automatic ramp(input real from, input real to, input int steps, input int clocks_a_step);
        longint errors_before;
        int low_dsk, high_dsk, low_qd, high_qd;
        int first_dsk [LANES];
        int lane_low [LANES];
        int lane_high [LANES];
        int drift_lane, span_lane;
        errors_before = word_errors;
        low_dsk = 128;
        high_dsk = 0;
        low_qd = 128;
        high_qd = 0;
        for (int p = 0; p < LANES; p++) begin
            first_dsk[p] = model.dsk_code[p];
            lane_low[p] = model.dsk_code[p];
            lane_high[p] = model.dsk_code[p];
        end
        for (int step = 0; step <= steps; step++) begin
            model.temp_c = from + (to - from) * step / steps;
            for (int c = 0; c < clocks_a_step; c++) begin
                @(posedge rx_word_clk);
                for (int p = 0; p < LANES; p++) begin
                    if (p == failed_lane()) continue;
                    if (model.dsk_code[p] < low_dsk) low_dsk = model.dsk_code[p];
                    if (model.dsk_code[p] > high_dsk) high_dsk = model.dsk_code[p];
                    if (model.dsk_code[p] < lane_low[p]) lane_low[p] = model.dsk_code[p];
                    if (model.dsk_code[p] > lane_high[p]) lane_high[p] = model.dsk_code[p];
                end
                if (model.qd_code < low_qd) low_qd = model.qd_code;
                if (model.qd_code > high_qd) high_qd = model.qd_code;
            end
            if (step % 25 == 0) check_centre($sformatf("at %0.0f C", model.temp_c));
        end
        $display("  ramp %0.0f to %0.0f C: dsk %0d to %0d, qd %0d to %0d", from, to, low_dsk, high_dsk, low_qd, high_qd);

        // Report the largest drift of one lane's dsk, end against start and over the whole ramp
        drift_lane = -1;
        span_lane = -1;
        for (int p = 0; p < LANES; p++) begin
            if (p == failed_lane()) continue;
            if (drift_lane < 0 || distance(model.dsk_code[p], first_dsk[p])
                                  > distance(model.dsk_code[drift_lane], first_dsk[drift_lane]))
                drift_lane = p;
            if (span_lane < 0 || lane_high[p] - lane_low[p] > lane_high[span_lane] - lane_low[span_lane]) span_lane = p;
        end
        if (drift_lane >= 0) begin
            $display("  ramp %0.0f to %0.0f C: dsk of lane %0d moved %0d to %0d (%0d ps in the table), lane %0d spanned %0d to %0d",
                     from, to, drift_lane, first_dsk[drift_lane], model.dsk_code[drift_lane],
                     (model.dsk_fs[model.dsk_code[drift_lane]] - model.dsk_fs[first_dsk[drift_lane]]) / 1000,
                     span_lane, lane_low[span_lane], lane_high[span_lane]);
        end
        check(low_dsk > 0 && high_dsk < 128, $sformatf("dsk reached %0d to %0d in the ramp", low_dsk, high_dsk));
        check(low_qd > 0 && high_qd < 128, $sformatf("qd reached %0d to %0d in the ramp", low_qd, high_qd));
        check(word_errors == errors_before, $sformatf("%0d word errors in the ramp", word_errors - errors_before));
    endtask

    task automatic case_temperature();
        int taken;
        begin_case("temperature");
        if (fast_tables == "") $display("  no +fast_tables given, so the ramp up runs on %0s", tables);
        restore_tables(fast_tables == "" ? tables : fast_tables);
        model.temp_c = -20.0;
        train("fast tables, -20 C", 21, -1, RESET_BUDGET, taken);
        if (taken >= 0) ramp(-20.0, 105.0, 125, 32);
        if (slow_tables == "") $display("  no +slow_tables given, so the ramp down runs on %0s", tables);
        restore_tables(slow_tables == "" ? tables : slow_tables);
        model.temp_c = 105.0;
        train("slow tables, 105 C", 21, -1, RESET_BUDGET, taken);
        if (taken >= 0) ramp(105.0, -20.0, 125, 32);
        restore_tables(tables);
        end_case("temperature");
    endtask

    // Reset one die alone for 1 us on a link with lane 8 repaired
    task automatic case_die_reset(input string name, input bit core_die);
        int taken;
        bit good;
        longint start, errors_before;
        codes_t first_codes;
        begin_case(name);
        train(name, 14, 8, RESET_BUDGET, taken);
        if (taken >= 0) begin
            hold_good(128, "running before the reset");
            errors_before = word_errors;
            if (core_die) tx_reset_n = 0;
            else rx_reset_n = 0;
            #(1_000_000_000);
            if (core_die) tx_reset_n = 1;
            else rx_reset_n = 1;
            start = $time;
            $display("  %0s die reset alone for 1 us", core_die ? "core" : "chiplet");
            wait_good(start, RESET_BUDGET, taken, good, first_codes);
            check(good, "no error-free user words after the reset");
            check(word_errors == errors_before,
                  $sformatf("%0d wrong user words marked valid across the reset", word_errors - errors_before));
            if (good) $display("  error-free again %0d word clocks after the reset", taken);
            check(failed_lane() == 8, $sformatf("lane map after the reset names lane %0d, not 8", failed_lane()));
            if (good) hold_good(256, "running after the reset");
        end
        for (int p = 0; p < LANES; p++) model.beyond_reach[p] = 0;
        end_case(name);
    endtask
