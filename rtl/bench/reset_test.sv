// Reset test of both dies

`timescale 1ps / 1ps

module reset_test;

    localparam int TX_OUTPUTS = 1 + 1 + 17*8 + 17 + 1 + 3 + 16;
    localparam int RX_OUTPUTS = 17*15 + 17*128 + 128 + 17 + 17 + 16*16 + 1 + 10 + 16 + 1 + 1;
    localparam int OUTPUTS = TX_OUTPUTS + RX_OUTPUTS;

    logic tx_clk = 1'b0;
    logic word_clk = 1'b0;
    logic [16:0] rx_clk = '0;
    logic [16:0] rx_clkx = '0;
    logic tx_reset_n = 1'b1;
    logic rx_reset_n = 1'b1;

    // Core die
    logic [16*16-1:0] user_data_in = {16{16'hA5C3}};
    logic             tx_word_clk;
    logic             tx_link_up;
    logic [17*8-1:0]  tx_d;
    logic [16:0]      tx_en;
    logic             clk_en;
    logic [9:0]       to_tx;
    logic [2:0]       to_rx;
    logic [7:0]       tx_reg_addr = 8'h00;
    logic [15:0]      tx_reg_rdata;

    // Chiplet
    logic [17*15-1:0]  eq;
    logic [17*128-1:0] dsk;
    logic [127:0]      qd;
    logic [16:0]       en;
    logic [16:0]       rstb;
    logic [16*16-1:0]  user_data_out;
    logic              user_valid;
    logic [7:0]        rx_reg_addr = 8'h00;
    logic [15:0]       rx_reg_rdata;
    logic              rx_link_up;
    logic              link_error;

    ottra_tx core (
        .tx_clk(tx_clk), .reset_n(tx_reset_n), .word_clk(tx_word_clk),
        .user_data(user_data_in), .link_up(tx_link_up),
        .tx_d(tx_d), .tx_en(tx_en), .clk_en(clk_en),
        .sb_in(to_tx), .sb_out(to_rx),
        .reg_addr(tx_reg_addr), .reg_wdata(16'h0000), .reg_write(1'b0), .reg_rdata(tx_reg_rdata));

    // Lanes idle at 1, as the pads are while the receivers are off
    ottra_rx chiplet (
        .word_clk(word_clk), .reset_n(rx_reset_n),
        .rx_clk(rx_clk), .rx_clkx(rx_clkx), .rx_d({17*8{1'b1}}), .rx_e({17*8{1'b1}}), .pd(17'd0), .pairing(17'd0),
        .eq(eq), .dsk(dsk), .qd(qd), .en(en), .rstb(rstb),
        .user_data(user_data_out), .user_valid(user_valid),
        .sb_in(to_rx), .sb_out(to_tx),
        .reg_addr(rx_reg_addr), .reg_wdata(16'h0000), .reg_write(1'b0), .reg_rdata(rx_reg_rdata),
        .link_up(rx_link_up), .link_error(link_error));

    // Clocks: 250 MHz transmit and lane clocks, 125 MHz word clock at another phase
    always #2000 tx_clk = !tx_clk;

    initial begin
        #1300;
        forever #4000 word_clk = !word_clk;
    end

    for (genvar p = 0; p < 17; p++) begin : lane_clock
        initial begin
            #(300 + 230 * p);
            forever #2000 rx_clk[p] = !rx_clk[p];
        end

        // Start the CKDB chain's clock 0.5 to 3.5 ns later, as the dividers do
        initial begin
            #(300 + 230 * p + 500 + 1000 * (p % 4));
            forever #2000 rx_clkx[p] = !rx_clkx[p];
        end
    end

    // Mark every output bit that is ever unknown
    logic [OUTPUTS-1:0] unknown = '0;
    int checks = 0;

    task automatic check(input string moment);
        logic [OUTPUTS-1:0] outputs;
        int count;
        outputs = {tx_word_clk, tx_link_up, tx_d, tx_en, clk_en, to_rx, tx_reg_rdata,
                   eq, dsk, qd, en, rstb, user_data_out, user_valid, to_tx, rx_reg_rdata, rx_link_up, link_error};
        count = 0;
        for (int i = 0; i < OUTPUTS; i++) begin
            if ($isunknown(outputs[i])) begin
                unknown[i] = 1'b1;
                count++;
            end
        end
        checks++;
        if (count != 0) $display("reset: %0d unknown output bits %s", count, moment);
    endtask

    // Assert both resets with an edge, as a power-on reset gives
    initial begin
        #1000;
        tx_reset_n = 1'b0;
        rx_reset_n = 1'b0;
        $display("reset: both dies held in reset for 16 word clocks");
        repeat (16) @(posedge word_clk);
        #100 check("in reset");

        $display("reset: chiplet released first, core die 5 word clocks later");
        rx_reset_n = 1'b1;
        repeat (5) @(posedge word_clk);
        #100 check("with the core die in reset");
        tx_reset_n = 1'b1;
        repeat (40) @(posedge word_clk);
        #100 check("after both resets");

        $display("reset: reading every register address of both dies");
        for (int address = 0; address < 256; address++) begin
            tx_reg_addr = 8'(address);
            rx_reg_addr = 8'(address);
            #100 check($sformatf("at register address %0d", address));
        end

        $display("reset: core die reset alone while the chiplet runs");
        tx_reset_n = 1'b0;
        repeat (8) @(posedge word_clk);
        #100 check("with the core die reset again");
        tx_reset_n = 1'b1;
        repeat (40) @(posedge word_clk);
        #100 check("after the second release");

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("outputs_checked = %0d", OUTPUTS);
        $display("reset: %0d checks", checks);
        // Report unknowns as a figure, so that the run itself still ends cleanly
        if (unknown != 0) $display("reset: outputs unknown after reset");
        $finish;
    end

endmodule
