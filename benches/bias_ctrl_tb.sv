// Decoder testbench

`timescale 1ns / 1ps

module bias_ctrl_tb;

    logic       test;
    logic [3:0] sel;
    logic [4:0] trim;
    logic [4:0] ptrim;
    wire  [9:0] en;
    wire  [9:0] en_b;
    wire  [4:0] t;
    wire  [4:0] pt;

    int failures = 0;
    int reset_unknown = 0;

    bias_ctrl dut (
        .test  (test),
        .sel   (sel),
        .trim  (trim),
        .ptrim (ptrim),
        .en    (en),
        .en_b  (en_b),
        .t     (t),
        .pt    (pt)
    );

    // Count unknown enable bits
    function automatic int unknown_enables();
        int count = 0;
        for (int i = 0; i < 10; i++) begin
            if (en[i] !== 1'b0 && en[i] !== 1'b1)
                count++;
            if (en_b[i] !== 1'b0 && en_b[i] !== 1'b1)
                count++;
        end
        return count;
    endfunction

    // Check one input combination
    task automatic check(input logic [14:0] code);
        logic [9:0] expected;

        {test, sel, trim, ptrim} = code;
        #10;
        expected = (test && sel < 10) ? 10'b1 << sel : 10'b0;
        if (en !== expected || en_b !== ~expected || t !== trim || pt !== ptrim) begin
            failures++;
            if (failures <= 8)
                $display("fail: test %b sel %0d trim %0d ptrim %0d gave en %b en_b %b t %b pt %b",
                         test, sel, trim, ptrim, en, en_b, t, pt);
        end
    endtask

    // Hold test low with sel and both trims at one unknown level, and count
    task automatic reset_step(input logic level, input string label);
        int count;

        test  = 1'b0;
        sel   = {4{level}};
        trim  = {5{level}};
        ptrim = {5{level}};
        #20;
        count = unknown_enables();
        reset_unknown += count;
        $display("reset: test low, sel and trims %s, %0d unknown enables", label, count);
    endtask

    initial begin
        // Power up with sel and both trims undriven, then unknown
        reset_step(1'bz, "undriven");
        reset_step(1'bx, "unknown");

        // Run every input combination
        for (int code = 0; code < 32768; code++)
            check(code[14:0]);
        $display("table: 32768 combinations, %0d failed", failures);

        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
