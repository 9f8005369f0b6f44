// Reset synchroniser

module ottra_reset_sync (
    input  logic clk,
    input  logic reset_n,
    output logic sync_reset_n
);

    logic first;

    // Assert at once, release two clocks later
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            first <= 1'b0;
            sync_reset_n <= 1'b0;
        end else begin
            first <= 1'b1;
            sync_reset_n <= first;
        end
    end

endmodule
