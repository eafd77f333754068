// chop_ctrl: the chopper control logic between the channel's pins and chopdrv.
//
// PH, a flip-flop, is the chopper's phase (low = phase A, high = phase B) and the only divider: while
// running it toggles on every rising CLK_CHOP edge, so each phase lasts one whole clock period whatever the
// clock's duty, and chopdrv only turns PH into the switch phases. Stopping (CHOP_EN low) or the test mode
// "hold phase A" (TEST high, TEST_B low) returns PH to A at the next edge, so a phase B in progress still
// lasts its whole period; "hold phase B" (TEST and TEST_B high) takes PH to B the same way and holds it.
// VALID rises after N_VALID whole periods of PH while running and falls when running stops; no clock is
// gated, and every register is reset asynchronously by RST_N.
//
// Modes, as the synchronised pins show them (a pin's change acts at the third rising CLK_CHOP edge after it:
// two synchroniser stages, then the registers below):
//   run     RST_N high, CHOP_EN high, TEST low     PH toggles at every edge; VALID counts
//   stop    CHOP_EN low, TEST low                   PH goes to A (or stays there); VALID low
//   hold A  TEST high, TEST_B low                   as stop
//   hold B  TEST high, TEST_B high                  PH goes to B (or stays there); VALID low
// From RST_N's release with CHOP_EN high, PH first toggles at the 3rd rising edge and VALID rises at the
// (2*N_VALID + 2)th (66th, 325 us after the first edge at 200 kHz).
module chop_ctrl #(
    // N_VALID: whole periods of PH (two CLK_CHOP periods each, 10 us at 200 kHz) of running before VALID
    // rises. The power-up bench has the reading settled within 5 pA 93-203 us after the supply is final;
    // the project's row on that bench bounds it at 320 us, which is what 32 periods of 10 us give.
    parameter int N_VALID = 32
) (
    input  logic clk,       // CLK_CHOP, 200 kHz
    input  logic rst_n,     // RST_N, asynchronous, active low
    input  logic chop_en,   // CHOP_EN, asynchronous
    input  logic test,      // TEST, asynchronous (static test modes)
    input  logic test_b,    // TEST_B: with TEST high, 0 holds phase A and 1 holds phase B
    output logic ph,        // PH to chopdrv: the phase, straight from its flip-flop (0 = A, 1 = B)
    output logic valid      // VALID pin
);
    // toggles of PH while running before VALID: two a period
    localparam int TOGGLES = 2 * N_VALID;
    localparam int CW = $clog2(TOGGLES);

    logic [1:0] rst_sync;   // RST_N's release, two stages: released on CLK_CHOP, so that no register leaves
                            // reset on an edge that some see and others miss (asserted at once)
    logic [1:0] ce_sync;    // CHOP_EN, two stages (an asynchronous pin)
    logic [1:0] t_sync;     // TEST, two stages (an asynchronous pin)
    logic       tb_q;       // TEST_B, one stage: it is read only while the synchronised TEST is high (hold_b
                            // below), and the datasheet has it set before TEST rises and held while TEST is
                            // high, so in legal use it is stable for two clock periods before it is read; if
                            // it moves while TEST is high, this stage still has a whole 5 us clock period to
                            // resolve before hold_b uses it
    logic       ph_q;       // the phase itself: 0 = A, 1 = B
    logic [CW-1:0] cnt;     // toggles of PH since running began, 0 .. TOGGLES-1 (6 bits for N_VALID = 32);
                            // each edge of running is one toggle, half a period of PH
    logic       valid_q;    // VALID, registered so that the pin never glitches

    // ---- synchronisers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rst_sync <= 2'b00;
            ce_sync  <= 2'b00;
            t_sync   <= 2'b00;
            tb_q     <= 1'b0;
        end else begin
            rst_sync <= {rst_sync[0], 1'b1};
            ce_sync  <= {ce_sync[0], chop_en};
            t_sync   <= {t_sync[0], test};
            tb_q     <= test_b;
        end

    logic rs, run, hold_b;
    assign rs     = rst_sync[1];                // out of reset, synchronously
    assign run    = rs & ce_sync[1] & ~t_sync[1];
    assign hold_b = rs & t_sync[1] & tb_q;      // the phase that a halt holds: 1 = B (a test mode's B)

    // ---- the phase: toggles while running, else goes to the held phase at the next edge and stays
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)   ph_q <= 1'b0;
        else if (run) ph_q <= ~ph_q;
        else          ph_q <= hold_b;

    // ---- VALID: TOGGLES toggles of running; cleared whenever not running
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cnt     <= '0;
            valid_q <= 1'b0;
        end else if (!run) begin
            cnt     <= '0;
            valid_q <= 1'b0;
        end else if (!valid_q) begin
            cnt     <= cnt + 1'b1;
            valid_q <= (cnt == CW'(TOGGLES - 1));
        end

    assign ph    = ph_q;
    assign valid = valid_q;
endmodule
