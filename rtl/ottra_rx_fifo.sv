// Receive gearbox FIFO

module ottra_rx_fifo (
    input  logic        rx_clk,
    input  logic        rx_clkx,
    input  logic        reset_n,
    input  logic [7:0]  rx_d,
    input  logic [7:0]  rx_e,

    input  logic        word_clk,
    input  logic        word_reset_n,
    input  logic        run,
    output logic [31:0] word,
    output logic        valid,
    output logic        stalled
);

    logic       write_reset_n;
    logic       cross_reset_n;
    logic       beat;
    logic [1:0] write_gray;
    logic [31:0] entry [4];

    ottra_reset_sync write_reset_sync (.clk(rx_clk), .reset_n(reset_n), .sync_reset_n(write_reset_n));
    ottra_reset_sync cross_reset_sync (.clk(rx_clkx), .reset_n(reset_n), .sync_reset_n(cross_reset_n));

    function automatic logic [1:0] gray_next(input logic [1:0] gray);
        case (gray)
            2'b00: return 2'b01;
            2'b01: return 2'b11;
            2'b11: return 2'b10;
            2'b10: return 2'b00;
        endcase
    endfunction

    function automatic logic [1:0] gray_index(input logic [1:0] gray);
        return {gray[1], gray[1] ^ gray[0]};
    endfunction

    // Take the CKD data stream on the falling edge of rx_clk
    // rx_d bits 0, 2, 4 and 6 change just after rx_clk rises, so the rising edge leaves them too little hold.
    logic [3:0] even_fall;
    logic [3:0] even_bits;

    always_ff @(negedge rx_clk or negedge write_reset_n) begin
        if (!write_reset_n) even_fall <= '0;
        else even_fall <= {rx_d[6], rx_d[4], rx_d[2], rx_d[0]};
    end

    always_ff @(posedge rx_clk or negedge write_reset_n) begin
        if (!write_reset_n) even_bits <= '0;
        else even_bits <= even_fall;
    end

    // Take the CKDB chain's twelve bits on the falling edge of rx_clkx
    // The chains start in one of four relative phases, so these bits reach rx_clk through
    // a FIFO of their own and never through a timed path.
    logic [1:0]  cross_gray;
    logic [11:0] cross_entry [4];

    always_ff @(negedge rx_clkx or negedge cross_reset_n) begin
        if (!cross_reset_n) begin
            cross_gray <= 2'b00;
            for (int e = 0; e < 4; e++) cross_entry[e] <= '0;
        end else begin
            for (int i = 0; i < 4; i++) begin
                cross_entry[gray_index(cross_gray)][i] <= rx_d[2*i + 1];
                cross_entry[gray_index(cross_gray)][4 + i] <= rx_e[2*i];
                cross_entry[gray_index(cross_gray)][8 + i] <= rx_e[2*i + 1];
            end
            cross_gray <= gray_next(cross_gray);
        end
    end

    // Read the entry that the synchronised pointer names
    // The clocks have one frequency, so that entry was written 4.5 to 7.5 ns before the write
    // edge below and is not written again for another 8.5 ns, whatever the phase.
    logic [1:0]  cross_sync;
    logic [11:0] cross_bits;

    ottra_sync #(.WIDTH(2)) cross_pointer_sync (
        .clk(rx_clk), .reset_n(write_reset_n), .in(cross_gray), .out(cross_sync));

    assign cross_bits = cross_entry[gray_index(cross_sync)];

    // Four streams of four bits, oldest first
    logic [15:0] streams;

    assign streams = {cross_bits, even_bits};

    // Write two beats an entry
    // Each stream keeps its own byte of the entry, beat 0 in the low nibble.
    always_ff @(posedge rx_clk or negedge write_reset_n) begin
        if (!write_reset_n) begin
            beat <= 1'b0;
            write_gray <= 2'b00;
            for (int e = 0; e < 4; e++) entry[e] <= '0;
        end else begin
            beat <= !beat;
            for (int k = 0; k < 4; k++) entry[gray_index(write_gray)][8*k + 4*beat +: 4] <= streams[4*k +: 4];
            if (beat) write_gray <= gray_next(write_gray);
        end
    end

    // Bring the write pointer to the word clock
    logic [1:0] write_sync;
    logic [1:0] write_sync_last;
    logic [1:0] write_index;
    logic [1:0] read_index;

    ottra_sync #(.WIDTH(2)) write_pointer_sync (
        .clk(word_clk), .reset_n(word_reset_n), .in(write_gray), .out(write_sync));

    assign write_index = gray_index(write_sync);

    // Restart at a fixed fill
    // The synchronised pointer lags the writer by one to two entries, so reading
    // from it leaves at least one entry on either side of the one being written.
    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            read_index <= '0;
            valid <= 1'b0;
            word <= '0;
        end else if (!run) begin
            read_index <= write_index;
            valid <= 1'b0;
        end else begin
            read_index <= read_index + 1'b1;
            valid <= 1'b1;
            word <= entry[read_index];
        end
    end

    // Count a stalled write pointer as a lost clock
    logic [3:0] stall_count;

    always_ff @(posedge word_clk or negedge word_reset_n) begin
        if (!word_reset_n) begin
            write_sync_last <= '0;
            stall_count <= '0;
        end else begin
            write_sync_last <= write_sync;
            if (write_sync != write_sync_last) stall_count <= '0;
            else if (!stall_count[3]) stall_count <= stall_count + 1'b1;
        end
    end

    assign stalled = stall_count[3];

endmodule
