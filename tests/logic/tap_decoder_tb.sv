// ---------------------------------------------------------------------------
// tap_decoder_tb.sv
// Exhaustive self-checking bench of the tap decoder
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tap_decoder_tb;

    localparam int SETTLE = 20;

    logic [7:1] T;
    logic       CLK;
    logic       RST_N;
    logic [7:0] SEL;
    logic [2:0] DOUT;

    logic [2:0] previous = '0;

    int checks              = 0;
    int failures            = 0;
    int unknown_after_reset = 0;

    tap_decoder dut (.T(T), .CLK(CLK), .RST_N(RST_N), .SEL(SEL), .DOUT(DOUT));

    // -----------------------------------------------------------------------
    // Reference
    // -----------------------------------------------------------------------

    function automatic logic [7:0] expected_select(logic [7:1] bits);
        logic [8:0] level;
        level = {1'b0, bits, 1'b1};
        for (int k = 7; k >= 1; k--)
            if (level[k] && level[k - 1])
                return 8'(1) << k;
        return 8'b1;
    endfunction

    function automatic bit is_thermometer(logic [7:1] bits);
        return bits == 7'((1 << $countones(bits)) - 1);
    endfunction

    task automatic check(string what, bit pass);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s: T=%b SEL=%b DOUT=%0d", what, T, SEL, DOUT);
        end
    endtask

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    initial begin
        CLK   = 1'b0;
        RST_N = 1'b1;
        T     = 'x;
        #SETTLE;

        // Reset from an unknown state
        RST_N = 1'b0;
        T     = '0;
        #SETTLE;
        for (int j = 0; j < 8; j++)
            unknown_after_reset += $isunknown(SEL[j]);
        for (int j = 0; j < 3; j++)
            unknown_after_reset += $isunknown(DOUT[j]);
        check("reset clears DOUT", DOUT === 3'd0);
        RST_N = 1'b1;
        #SETTLE;

        // Every input pattern
        for (int pattern = 0; pattern < 128; pattern++) begin
            T = 7'(pattern);
            #SETTLE;
            check("SEL known", !$isunknown(SEL));
            check("at most one select", $countones(SEL) <= 1);
            check("select rule", SEL === expected_select(T));
            if (is_thermometer(T))
                check("thermometer code", SEL === 8'(1) << $countones(T));
            check("DOUT held until the rising edge", DOUT === previous);

            CLK = 1'b1;
            #SETTLE;
            check("DOUT known", !$isunknown(DOUT));
            check("DOUT is the ones count", DOUT === 3'($countones(T)));
            $display("vector %b %b %0d", T, SEL, DOUT);

            CLK = 1'b0;
            #SETTLE;
            check("DOUT held over the falling edge", DOUT === 3'($countones(T)));
            previous = 3'($countones(T));
        end

        // Asynchronous clear with the clock held
        T = 7'b1111111;
        CLK = 1'b1;
        #SETTLE;
        CLK = 1'b0;
        #SETTLE;
        check("DOUT before clear", DOUT === 3'd7);
        RST_N = 1'b0;
        #SETTLE;
        check("asynchronous clear", DOUT === 3'd0);
        CLK = 1'b1;
        #SETTLE;
        check("held in reset", DOUT === 3'd0);
        CLK = 1'b0;
        RST_N = 1'b1;
        #SETTLE;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

endmodule
