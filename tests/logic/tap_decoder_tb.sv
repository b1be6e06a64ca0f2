// ---------------------------------------------------------------------------
// tap_decoder_tb.sv
// Self-checking bench of the tap decoder
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tap_decoder_tb;

    localparam int SETTLE   = 20;
    localparam int SWEEP_MV = 1000;

    logic [7:1] T;
    logic       CLK;
    logic       RST_N;
    logic [7:0] SEL;
    logic [2:0] DOUT;
    logic       RST_SYNC_N;
    logic       HOLD_SYNC_N;

    logic [2:0] previous = '0;

    int checks              = 0;
    int failures            = 0;
    int unknown_after_reset = 0;

    tap_decoder dut (.T(T), .CLK(CLK), .RST_N(RST_N), .SEL(SEL), .DOUT(DOUT),
                     .RST_SYNC_N(RST_SYNC_N), .HOLD_SYNC_N(HOLD_SYNC_N));

    // -----------------------------------------------------------------------
    // Quantizer model
    // -----------------------------------------------------------------------
    // Seven ideal comparators with their thresholds at (2j - 8)/7 V of the
    // differential input.

    function automatic real threshold(int j);
        return (2.0 * j - 8.0) / 7.0;
    endfunction

    function automatic logic [7:1] quantize(real volts);
        logic [7:1] bits;
        for (int j = 1; j < 8; j++)
            bits[j] = volts > threshold(j);
        return bits;
    endfunction

    // -----------------------------------------------------------------------
    // Reference
    // -----------------------------------------------------------------------
    // The select marks the top of the highest pair of adjacent ones, with a
    // constant one below T1, so a lone one above a zero is ignored. DOUT is
    // the index of that select one rising edge later.

    function automatic logic [7:0] expected_select(logic [7:1] bits);
        logic [8:0] level;
        level = {1'b0, bits, 1'b1};
        for (int k = 7; k >= 1; k--)
            if (level[k] && level[k - 1])
                return 8'(1) << k;
        return 8'b1;
    endfunction

    function automatic int select_code(logic [7:0] select);
        for (int k = 0; k < 8; k++)
            if (select[k] === 1'b1)
                return k;
        return -1;
    endfunction

    function automatic bit is_thermometer(logic [7:1] bits);
        return bits == 7'((1 << $countones(bits)) - 1);
    endfunction

    function automatic logic [2:0] expected_code(logic [7:1] bits);
        return 3'(select_code(expected_select(bits)));
    endfunction

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    task automatic check(string what, bit pass);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s: T=%b SEL=%b DOUT=%0d RST_SYNC_N=%b HOLD_SYNC_N=%b", what, T,
                     SEL, DOUT, RST_SYNC_N, HOLD_SYNC_N);
        end
    endtask

    // Unknown output bits
    task automatic count_unknown_outputs();
        for (int j = 0; j < 8; j++)
            unknown_after_reset += $isunknown(SEL[j]);
        for (int j = 0; j < 3; j++)
            unknown_after_reset += $isunknown(DOUT[j]);
        unknown_after_reset += $isunknown(RST_SYNC_N);
        unknown_after_reset += $isunknown(HOLD_SYNC_N);
    endtask

    // Both reset outputs asserted and DOUT cleared
    task automatic check_reset(string what);
        count_unknown_outputs();
        check({what, ": RST_SYNC_N"}, RST_SYNC_N === 1'b0);
        check({what, ": HOLD_SYNC_N"}, HOLD_SYNC_N === 1'b0);
        check({what, ": DOUT"}, DOUT === 3'd0);
    endtask

    // Rising edge with both reset outputs and DOUT checked after it
    task automatic rise(string what, logic synchronised, logic held, logic [2:0] code);
        CLK = 1'b1;
        #SETTLE;
        count_unknown_outputs();
        check({what, ": RST_SYNC_N"}, RST_SYNC_N === synchronised);
        check({what, ": HOLD_SYNC_N"}, HOLD_SYNC_N === held);
        check({what, ": DOUT"}, DOUT === code);
    endtask

    // Release of RST_N, then four rising edges that release RST_SYNC_N on the
    // second and HOLD_SYNC_N on the fourth, and a fifth that loads the code.
    // T holds a non-zero code throughout, so a DOUT register that runs before
    // HOLD_SYNC_N shows it.
    task automatic release_sequence(string what, logic [2:0] code);
        RST_N = 1'b1;
        #SETTLE;
        check_reset({what, ": release waits for a rising edge"});
        CLK = 1'b0;
        #SETTLE;
        check_reset({what, ": release waits over the falling edge"});

        rise({what, ": first rising edge"}, 1'b0, 1'b0, 3'd0);
        CLK = 1'b0;
        #SETTLE;
        rise({what, ": second rising edge"}, 1'b1, 1'b0, 3'd0);
        CLK = 1'b0;
        #SETTLE;
        rise({what, ": third rising edge"}, 1'b1, 1'b0, 3'd0);
        CLK = 1'b0;
        #SETTLE;
        check({what, ": DOUT held over the falling edge"}, DOUT === 3'd0);
        rise({what, ": fourth rising edge"}, 1'b1, 1'b1, 3'd0);
        CLK = 1'b0;
        #SETTLE;
        rise({what, ": first code"}, 1'b1, 1'b1, code);
        CLK = 1'b0;
        #SETTLE;
    endtask

    // T changes after the falling CLK edge, as the strobed comparators drive it
    task automatic convert(logic [7:1] bits, string what);
        T = bits;
        #SETTLE;
        count_unknown_outputs();
        check({what, ": SEL known"}, !$isunknown(SEL));
        check({what, ": select rule"}, SEL === expected_select(bits));
        check({what, ": DOUT held until the rising edge"}, DOUT === previous);

        CLK = 1'b1;
        #SETTLE;
        count_unknown_outputs();
        check({what, ": DOUT is the select index"}, DOUT === 3'(select_code(SEL)));
        check({what, ": DOUT of the select rule"}, DOUT === expected_code(bits));

        CLK = 1'b0;
        #SETTLE;
        previous = expected_code(bits);
    endtask

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    initial begin
        CLK   = 1'b0;
        RST_N = 1'b1;
        T     = 'x;
        #SETTLE;

        // Reset from an unknown state, asserted with the clock held
        RST_N = 1'b0;
        T     = '0;
        #SETTLE;
        check_reset("reset asserts both outputs at once");
        rise("held in reset over a rising edge", 1'b0, 1'b0, 3'd0);
        CLK = 1'b0;
        #SETTLE;

        // Release with the clock low
        T = 7'b0011111;
        release_sequence("release with CLK low", 3'd5);
        previous = 3'd5;

        // Every input pattern
        for (int pattern = 0; pattern < 128; pattern++) begin
            T = 7'(pattern);
            #SETTLE;
            count_unknown_outputs();
            check("SEL known", !$isunknown(SEL));
            check("at most one select", $countones(SEL) <= 1);
            check("select rule", SEL === expected_select(T));
            if (is_thermometer(T))
                check("thermometer code", SEL === 8'(1) << $countones(T));
            check("DOUT held until the rising edge", DOUT === previous);

            CLK = 1'b1;
            #SETTLE;
            count_unknown_outputs();
            check("DOUT known", !$isunknown(DOUT));
            check("DOUT is the selected index", DOUT === expected_code(T));
            check("RST_SYNC_N stays released", RST_SYNC_N === 1'b1);
            check("HOLD_SYNC_N stays released", HOLD_SYNC_N === 1'b1);
            $display("vector %b %b %0d", T, SEL, DOUT);

            CLK = 1'b0;
            #SETTLE;
            check("DOUT held over the falling edge", DOUT === expected_code(T));
            previous = expected_code(T);
        end

        // Quantizer sweep over the full scale in 1 mV steps. The steps sit
        // half a millivolt off the grid so that none lands on a threshold, and
        // the code is then the index of the nearest DAC level.
        for (int millivolts = -SWEEP_MV; millivolts < SWEEP_MV; millivolts++) begin
            real volts;
            int  code;
            volts = (millivolts + 0.5) / 1000.0;
            code  = int'((7.0 * volts + 7.0) / 2.0);
            code  = code < 0 ? 0 : code > 7 ? 7 : code;

            convert(quantize(volts), "sweep");
            check("sweep: select of the nearest level", SEL === 8'(1) << code);
            check("sweep: DOUT of the nearest level", DOUT === 3'(code));
        end

        // Single and double bubbles on every thermometer code
        for (int ones = 0; ones < 8; ones++) begin
            logic [7:1] code;
            code = 7'((1 << ones) - 1);
            for (int first = 1; first < 8; first++) begin
                logic [7:1] bubbled;
                bubbled = code ^ (7'(1) << (first - 1));
                convert(bubbled, "single bubble");
                check("single bubble: exactly one select", $countones(SEL) == 1);

                for (int second = first + 1; second < 8; second++) begin
                    bubbled = code ^ (7'(1) << (first - 1)) ^ (7'(1) << (second - 1));
                    convert(bubbled, "double bubble");
                    check("double bubble: exactly one select", $countones(SEL) == 1);
                end
            end
        end

        // Asynchronous clear with the clock held low
        T = 7'b1111111;
        #SETTLE;
        CLK = 1'b1;
        #SETTLE;
        CLK = 1'b0;
        #SETTLE;
        check("DOUT before clear",
              DOUT === 3'd7 && RST_SYNC_N === 1'b1 && HOLD_SYNC_N === 1'b1);
        RST_N = 1'b0;
        #SETTLE;
        check_reset("asynchronous clear with CLK low");
        rise("held in reset", 1'b0, 1'b0, 3'd0);

        // Release while the clock is high
        release_sequence("release with CLK high", 3'd7);

        // Reset asserted with the clock high
        CLK = 1'b1;
        #SETTLE;
        RST_N = 1'b0;
        #SETTLE;
        check_reset("asynchronous clear with CLK high");
        CLK = 1'b0;
        #SETTLE;
        RST_N = 1'b1;
        #SETTLE;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

endmodule
