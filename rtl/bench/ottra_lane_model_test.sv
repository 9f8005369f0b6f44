// Lane model known answers

module ottra_lane_model_test;

    localparam int LANES = 17;
    localparam longint UI = 500_000;

    // The test pulse is one bit wide and starts this long after the launch.
    localparam longint PULSE_START = 125_000;

    logic              tx_clk = 0;
    logic [17*8-1:0]   tx_d = '1;
    logic [16:0]       tx_en = '1;
    logic              clk_en = 1;
    logic [17*15-1:0]  eq = '0;
    logic [17*128-1:0] dsk;
    logic [127:0]      qd;
    logic [16:0]       en = '1;
    logic [16:0]       rstb = '0;
    logic [16:0]       rx_clk, rx_clkx, pd, pairing;
    logic [17*8-1:0]   rx_d, rx_e;

    ottra_lane_model model (.*);

    string folder;
    int    failures;
    bit    sent [65536];
    int    sent_count;
    logic [6:0] prbs;

    // Streams as the logic takes them, four units at each lane clock, and two taken on the wrong edge
    bit even_stream [LANES][$];
    bit cross_streams [LANES][3][$];
    bit even_on_rise [LANES][$];
    bit odd_on_fall [LANES][$];

    // Send PRBS7 on every lane, the oldest bit first
    always @(posedge tx_clk) begin
        logic [7:0] bits;
        for (int i = 0; i < 8; i++) begin
            bits[i] = prbs[6];
            prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
            sent[sent_count++] = bits[i];
        end
        for (int p = 0; p < LANES; p++) tx_d[8*p +: 8] <= bits;
    end

    for (genvar p = 0; p < LANES; p++) begin : g_take
        always @(negedge rx_clk[p]) begin
            for (int i = 0; i < 4; i++) begin
                even_stream[p].push_back(rx_d[8*p + 2*i]);
                odd_on_fall[p].push_back(rx_d[8*p + 2*i + 1]);
            end
        end

        always @(negedge rx_clkx[p]) begin
            for (int i = 0; i < 4; i++) begin
                cross_streams[p][0].push_back(rx_d[8*p + 2*i + 1]);
                cross_streams[p][1].push_back(rx_e[8*p + 2*i]);
                cross_streams[p][2].push_back(rx_e[8*p + 2*i + 1]);
            end
        end

        always @(posedge rx_clk[p]) begin
            for (int i = 0; i < 4; i++) even_on_rise[p].push_back(rx_d[8*p + 2*i]);
        end
    end

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("  fail: %s", what);
        end
    endtask

    // Write tables with a one-UI pulse, no offsets or noise, and lines of 10 ps a unit. The pulse is
    // a rectangle, or a triangle whose peak marks the eye centre.
    task automatic write_tables(input bit triangle);
        int fd;
        fd = $fopen({folder, "/pulse.tab"}, "w");
        $fdisplay(fd, "# one-UI rectangle");
        $fdisplay(fd, "16 32 8");
        for (int code = 0; code < 16; code++) begin
            $fwrite(fd, "%0d -150000", code);
            for (int k = 0; k < 32 * 8; k++) begin
                int level;
                level = (k >= 8 && k < 40) ? 300000 : 0;
                if (triangle) level = (k >= 8 && k < 40) ? 300000 - 300000 * (k < 24 ? 24 - k : k - 24) / 16 : 0;
                $fwrite(fd, " %0d", level);
            end
            $fwrite(fd, "\n");
        end
        $fclose(fd);
        fd = $fopen({folder, "/delay.tab"}, "w");
        $fdisplay(fd, "129");
        for (int code = 0; code <= 128; code++)
            $fdisplay(fd, "%0d %0d %0d %0d", code, 700_000 + code * 10_000, 600_000 + code * 10_000, 600_000 + code * 10_000);
        $fclose(fd);
        fd = $fopen({folder, "/clock.tab"}, "w");
        $fdisplay(fd, "ui_fs 500000\nclock_arrival_fs 250000\ntempco_ppm_per_k 1000\ntemp_c 27");
        $fdisplay(fd, "pairing_margin_fs 250000\nnoise_uv 0");
        $fclose(fd);
        fd = $fopen({folder, "/lanes.tab"}, "w");
        for (int p = 0; p < LANES; p++) $fdisplay(fd, "%0d 0 0 0 0 0 0", p);
        $fclose(fd);
    endtask

    function automatic logic [127:0] units(int code);
        return (128'(1) << code) - 128'(1);
    endfunction

    // Bit errors of a taken stream against the sent bits at its best offset
    function automatic int stream_errors(input bit taken[$], input int parity, input int from, output int offset);
        int best;
        best = 1 << 30;
        offset = 0;
        for (int shift = -300; shift < 300; shift++) begin
            int count;
            count = 0;
            for (int j = from + 16; j < taken.size() - 4; j++) begin
                int n;
                n = 2 * (j + shift) + parity;
                if (n < 0 || n >= sent_count || taken[j] != sent[n]) count++;
            end
            if (count < best) begin
                best = count;
                offset = shift;
            end
        end
        return best;
    endfunction

    function automatic int errors(int p, int stream, int from, output int offset);
        if (stream == 0) return stream_errors(even_stream[p], 0, from, offset);
        return stream_errors(cross_streams[p][stream - 1], stream % 2, from, offset);
    endfunction

    task automatic restart(input int qd_code, input int dsk_code);
        rstb = '0;
        qd = units(qd_code);
        for (int p = 0; p < LANES; p++) dsk[128*p +: 128] = units(dsk_code);
        #(20 * UI);
        for (int p = 0; p < LANES; p++) begin
            even_stream[p].delete();
            for (int s = 0; s < 3; s++) cross_streams[p][s].delete();
            even_on_rise[p].delete();
            odd_on_fall[p].delete();
        end
        rstb = '1;
    endtask

    initial begin
        int offset, error_count, first_offset;
        bit value;
        longint open, centre, error, moved;
        static real temperatures [4] = '{37.0, 47.0, 77.0, -23.0};
        static int hot_codes [4] = '{39, 39, 14, 16};
        static bit hot_pd [4] = '{1, 0, 1, 0};

        // Only read a set of tables, for the reader's own tests
        if ($value$plusargs("load=%s", folder)) begin
            model.load(folder);
            $finish;
        end

        if (!$value$plusargs("folder=%s", folder)) $fatal(1, "lane model test: +folder=DIR is required");
        failures = 0;
        sent_count = 0;
        prbs = 7'h7F;
        write_tables(0);
        model.load(folder);
        model.seed(1);
        model.random_start = 0;
        fork
            forever #(4 * UI) tx_clk = !tx_clk;
        join_none

        // Streams at every start of the two divider chains
        $display("lane model test: streams at each divider start");
        for (int start = 0; start < 16; start++) begin
            for (int p = 0; p < LANES; p++) begin
                model.start_skip_data[p] = start % 4;
                model.start_skip_cross[p] = start / 4;
            end
            restart(40, 64);
            #(1200 * UI);
            for (int s = 0; s < 4; s++) begin
                error_count = errors(start % LANES, s, 0, offset);
                check(error_count == 0, $sformatf("start %0d: stream %0d has %0d errors", start, s, error_count));
            end

            // Check that the wrong edges fail: the even bits change 236 to 283 ps after rx_clk
            // rises, and the odd bits within 300 ps of its fall only where rx_clkx lags by 1.5 ns.
            error_count = stream_errors(even_on_rise[start % LANES], 0, 0, offset);
            check(error_count > 100, $sformatf("start %0d: the CKD stream on the rising edge of rx_clk has %0d errors",
                                               start, error_count));
            error_count = stream_errors(odd_on_fall[start % LANES], 1, 0, offset);
            if ((start / 4 - start % 4 + 4) % 4 == 1)
                check(error_count > 100, $sformatf("start %0d: rx_clkx 1.5 ns late, the CKDB stream on the falling edge of rx_clk has %0d errors", start, error_count));
            else
                check(error_count == 0, $sformatf("start %0d: the CKDB stream on the falling edge of rx_clk has %0d errors",
                                                  start, error_count));
        end

        // Phase detector and pairing against the hand-worked lock points of the test lines:
        // CKD plus replica crosses 1.5, 2.0 and 2.5 ns at codes 15, 40 and 65.
        $display("lane model test: phase detector and pairing");
        for (int i = 0; i < 6; i++) begin
            int codes [6];
            bit pd_due [6];
            bit pairing_due [6];
            codes = '{14, 16, 39, 41, 64, 66};
            pd_due = '{0, 1, 1, 0, 0, 1};
            pairing_due = '{0, 0, 0, 1, 1, 1};
            restart(codes[i], 64);
            #(40 * UI);
            check(pd[3] == pd_due[i], $sformatf("pd %0d at qd %0d", pd[3], codes[i]));
            check(pairing[3] == pairing_due[i], $sformatf("pairing %0d at qd %0d", pairing[3], codes[i]));
        end

        // Delays grow by 0.1% a kelvin, so CKD plus replica at code 39 (1.98 ns at 27 C) passes 2 ns
        // between 37 and 47 C, and the lock point at code 15 moves below code 14 when hotter.
        $display("lane model test: temperature");
        foreach (temperatures[i]) begin
            model.temp_c = temperatures[i];
            restart(hot_codes[i], 64);
            #(40 * UI);
            check(pd[3] == hot_pd[i], $sformatf("pd %0d at qd %0d and %0.0f C", pd[3], hot_codes[i], temperatures[i]));
        end
        model.temp_c = 27.0;

        // Eye centre of the triangle, and a later data arrival moving CKD earlier in the bit
        $display("lane model test: eye centre and skew");
        write_tables(1);
        model.load(folder);
        restart(65, 64);
        #(40 * UI);
        centre = model.eye_centre_fs(0, open);
        check(centre == (PULSE_START + UI / 2) % UI, $sformatf("eye centre at %0d fs", centre));
        check(open == UI / 2 - UI / 32, $sformatf("eye %0d fs wide", open));
        error = model.centre_error_fs(0, open);
        model.skew_fs[0] = 100_000;
        #(4 * UI);
        moved = model.centre_error_fs(0, open);
        check(moved - error == -100_000 || moved - error == UI - 100_000,
              $sformatf("CKD moved %0d fs for 100 ps of skew", moved - error));
        model.skew_fs[0] = 0;
        write_tables(0);
        model.load(folder);

        // A stop of 40 forwarded-clock cycles moves the CKD stream by 40 units, and two more lost at wake
        // by two more. PRBS7 repeats every 127 units, so the move is taken modulo 127.
        $display("lane model test: cycles lost at wake");
        for (int i = 0; i < 2; i++) begin
            int lost, resumed;
            lost = i * 2;
            restart(65, 64);
            #(600 * UI);
            void'(errors(5, 0, 0, first_offset));
            for (int p = 0; p < LANES; p++) model.wake_drop[p] = lost;
            @(posedge tx_clk);
            clk_en = 0;
            #(80 * UI);
            @(posedge tx_clk);
            clk_en = 1;
            #(80 * UI);
            resumed = even_stream[5].size();
            #(600 * UI);
            error_count = errors(5, 0, resumed, offset);
            check(error_count == 0, $sformatf("%0d errors after a wake losing %0d cycles", error_count, lost));
            check(((offset - first_offset) % 127 + 127) % 127 == 40 + lost,
                  $sformatf("stream moved by %0d units with %0d cycles lost", offset - first_offset, lost));
        end
        for (int p = 0; p < LANES; p++) model.wake_drop[p] = 0;

        $display("lane model test: failures = %0d", failures);
        if (failures != 0) $fatal(1, "lane model test failed");
        $finish;
    end

endmodule
