// PRBS word generator

module ottra_prbs (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        run,
    output logic [15:0] prbs7_word,
    output logic [15:0] prbs15_word
);

    localparam logic [6:0] PRBS7_SEED = 7'h7F;
    localparam logic [14:0] PRBS15_SEED = 15'h7FFF;

    logic [6:0]  prbs7_state;
    logic [14:0] prbs15_state;
    logic [6:0]  prbs7_next;
    logic [14:0] prbs15_next;

    // Advance x^7 + x^6 + 1 and x^15 + x^14 + 1 by one word, oldest bit in bit 0
    always_comb begin
        prbs7_next = prbs7_state;
        prbs15_next = prbs15_state;
        for (int i = 0; i < 16; i++) begin
            prbs7_word[i] = prbs7_next[6];
            prbs7_next = {prbs7_next[5:0], prbs7_next[6] ^ prbs7_next[5]};
            prbs15_word[i] = prbs15_next[14];
            prbs15_next = {prbs15_next[13:0], prbs15_next[14] ^ prbs15_next[13]};
        end
    end

    // Hold the seeds until the first payload word
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            prbs7_state <= PRBS7_SEED;
            prbs15_state <= PRBS15_SEED;
        end else if (!run) begin
            prbs7_state <= PRBS7_SEED;
            prbs15_state <= PRBS15_SEED;
        end else begin
            prbs7_state <= prbs7_next;
            prbs15_state <= prbs15_next;
        end
    end

endmodule
