// OTTRA shared definitions

// Each top uses part of these, so an unused one is no fault.
/* verilator lint_off UNUSEDPARAM */
package ottra_pkg;

    localparam int LANES = 17;
    localparam int LOGICAL_LANES = 16;
    localparam int SPARE_LANE = 16;
    localparam logic [4:0] NO_FAILED_LANE = 5'd31;

    // Patterns sent by the core die
    localparam logic [2:0] PATTERN_OFF = 3'd0;
    localparam logic [2:0] PATTERN_IDLE = 3'd1;
    localparam logic [2:0] PATTERN_CLOCK = 3'd2;
    localparam logic [2:0] PATTERN_FRAMING = 3'd3;
    localparam logic [2:0] PATTERN_ALIGNMENT = 3'd4;
    localparam logic [2:0] PATTERN_PRBS7 = 3'd5;
    localparam logic [2:0] PATTERN_PRBS15 = 3'd6;
    localparam logic [2:0] PATTERN_USER = 3'd7;

    // Framing and marker words, bit 0 first
    // Neither half-rate byte of FRAMING_WORD equals a rotation of the other, so
    // each divider stream finds its own slip and its parity from one word.
    localparam logic [15:0] FRAMING_WORD = 16'h5B83;
    localparam logic [15:0] MARKER_WORD = 16'h82AF;
    localparam logic [15:0] CLOCK_WORD = 16'h5555;
    localparam logic [15:0] IDLE_WORD = 16'hFFFF;
    localparam logic [7:0] FRAMING_EVEN = 8'hD1;
    localparam logic [7:0] FRAMING_ODD = 8'h39;

    // Words of framing sent before user words
    localparam int PREAMBLE_WORDS = 12;

endpackage
/* verilator lint_on UNUSEDPARAM */
