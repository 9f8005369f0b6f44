// Thermometer code register

module ottra_thermometer #(
    parameter int UNITS = 128,
    parameter int RESET_CODE = 0,
    localparam int COUNT_BITS = $clog2(UNITS + 1)
) (
    input  logic                  clk,
    input  logic                  reset_n,
    input  logic                  up,
    input  logic                  down,
    output logic [UNITS-1:0]      code,
    output logic [COUNT_BITS-1:0] value
);

    localparam logic [UNITS-1:0] RESET_UNITS = UNITS'((UNITS + 1)'(1) << RESET_CODE) - UNITS'(1);

    logic step_up;
    logic step_down;

    assign step_up = up && !down && !code[UNITS-1];
    assign step_down = down && !up && code[0];

    // Shift one unit at a time, so one output bit changes a step
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code <= RESET_UNITS;
            value <= COUNT_BITS'(RESET_CODE);
        end else if (step_up) begin
            code <= {code[UNITS-2:0], 1'b1};
            value <= value + 1'b1;
        end else if (step_down) begin
            code <= {1'b0, code[UNITS-1:1]};
            value <= value - 1'b1;
        end
    end

endmodule
