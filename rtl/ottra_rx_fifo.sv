// Receive gearbox FIFO

module ottra_rx_fifo (
    input  logic        rx_clk,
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
    logic       beat;
    logic [1:0] write_gray;
    logic [31:0] entry [4];

    ottra_reset_sync write_reset_sync (.clk(rx_clk), .reset_n(reset_n), .sync_reset_n(write_reset_n));

    // Split rxd and rxe into four streams of four bits, oldest first
    logic [15:0] streams;

    always_comb begin
        for (int i = 0; i < 4; i++) begin
            streams[i] = rx_d[2*i];
            streams[4 + i] = rx_d[2*i + 1];
            streams[8 + i] = rx_e[2*i];
            streams[12 + i] = rx_e[2*i + 1];
        end
    end

    // Write two beats an entry
    // Each stream keeps its own byte of the entry, beat 0 in the low nibble.
    function automatic logic [1:0] gray_next(input logic [1:0] gray);
        case (gray)
            2'b00: return 2'b01;
            2'b01: return 2'b11;
            2'b11: return 2'b10;
            2'b10: return 2'b00;
        endcase
    endfunction

    always_ff @(posedge rx_clk or negedge write_reset_n) begin
        if (!write_reset_n) begin
            beat <= 1'b0;
            write_gray <= 2'b00;
            for (int e = 0; e < 4; e++) entry[e] <= '0;
        end else begin
            beat <= !beat;
            for (int k = 0; k < 4; k++) entry[{write_gray[1], write_gray[1] ^ write_gray[0]}][8*k + 4*beat +: 4] <= streams[4*k +: 4];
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

    assign write_index = {write_sync[1], write_sync[1] ^ write_sync[0]};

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
