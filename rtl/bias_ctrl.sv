// Test-mode decoder and trim buffers

module bias_ctrl (
    input  logic       test,
    input  logic [2:0] sel,
    input  logic [4:0] trim,
    output logic [7:0] en,
    output logic [7:0] en_b,
    output logic [4:0] t
);

    // Decode the selected output, gated by test
    // The gating is an AND, not an if on test, so that an unknown test
    // reaches the enables in simulation instead of reading as low.
    logic [7:0] selected;

    assign selected = 8'b1 << sel;
    assign en       = {8{test}} & selected;
    assign en_b     = ~en;

    // Buffer the trim code
    assign t = trim;

endmodule
