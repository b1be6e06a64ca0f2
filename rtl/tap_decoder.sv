// ---------------------------------------------------------------------------
// tap_decoder.sv
// Thermometer to DAC tap select, output code and reset synchroniser
// ---------------------------------------------------------------------------

module tap_decoder (
    input  logic [7:1] T,
    input  logic       CLK,
    input  logic       RST_N,
    output logic [7:0] SEL,
    output logic [2:0] DOUT,
    output logic       RST_SYNC_N,
    output logic       HOLD_SYNC_N
);

    // -----------------------------------------------------------------------
    // Tap select
    // -----------------------------------------------------------------------
    // SEL[k] marks the top of the highest pair of adjacent ones, with a
    // constant one below T[1]. A lone one above a zero is taken as a bubble
    // and ignored. Every pattern has exactly one highest pair, so exactly one
    // select is asserted for all 128 inputs. The decode is kept flat (pair
    // NANDs, then one wide AND per output) because SEL must settle between
    // the strobe and PH2D.

    logic [8:0] level;
    logic [7:0] pair_clear;

    assign level      = {1'b0, T, 1'b1};
    assign pair_clear = ~(level[7:0] & level[8:1]);

    for (genvar k = 0; k < 8; k++) begin : g_select
        localparam logic [7:0] BELOW = 8'((1 << (k + 2)) - 1);

        logic upper_clear;
        assign upper_clear = &(pair_clear | BELOW);

        if (k == 0) begin : g_bottom
            assign SEL[k] = ~level[1] & upper_clear;
        end else begin : g_tap
            assign SEL[k] = level[k - 1] & level[k] & ~level[k + 1] & upper_clear;
        end
    end

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------
    // RST_N clears every stage, and so both outputs, at once. Its release
    // reaches RST_SYNC_N on the second rising CLK edge and HOLD_SYNC_N on the
    // fourth, half a clock clear of the strobe on the falling edge. The OTAs'
    // common-mode reset is released first so that their CMFB settles for two
    // clocks while the integrator shorts and comparator latches still hold the
    // loop.

    logic [3:0] reset_stage;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            reset_stage <= '0;
        else
            reset_stage <= {reset_stage[2:0], 1'b1};
    end

    assign RST_SYNC_N  = reset_stage[1];
    assign HOLD_SYNC_N = reset_stage[3];

    // -----------------------------------------------------------------------
    // Output code
    // -----------------------------------------------------------------------
    // DOUT is the index of the asserted select, registered on the rising CLK
    // edge, so it always names the level that the DAC fed back. It is cleared
    // by HOLD_SYNC_N rather than RST_SYNC_N, so that it stays 0 until the loop
    // runs.

    logic [2:0] code;

    always_comb begin
        code = '0;
        for (int k = 1; k < 8; k++)
            if (SEL[k])
                code |= 3'(k);
    end

    always_ff @(posedge CLK or negedge HOLD_SYNC_N) begin
        if (!HOLD_SYNC_N)
            DOUT <= '0;
        else
            DOUT <= code;
    end

endmodule
