// Test-mode decoder and trim buffers

module bias_ctrl (
    input  logic       test,
    input  logic [3:0] sel,
    input  logic [4:0] trim,
    input  logic [4:0] ptrim,
    output logic [9:0] en,
    output logic [9:0] en_b,
    output logic [4:0] t,
    output logic [4:0] pt
);

    // Decode the selected output, gated by test
    // Codes 0 to 7 are out[7:0], 8 and 9 are ptat[1:0], and 10 to 15 select
    // nothing. The gating is an AND, not an if on test, so that an unknown
    // test reaches the enables in simulation instead of reading as low.
    logic [15:0] selected;

    assign selected = 16'b1 << sel;
    assign en       = {10{test}} & selected[9:0];
    assign en_b     = ~en;

    // Buffer both trim codes
    assign t  = trim;
    assign pt = ptrim;

endmodule
