// chop_ctrl: the chopper control logic between the channel's pins and chopdrv.
//
// chopdrv (transistors) divides its CLK by two in a toggle flip-flop: every rising edge of its CLK swaps
// the phase (A <-> B), and its RST_N low or EN low holds phase A asynchronously. One chopper period is two
// CLK_CHOP periods (10 us at 200 kHz). This block passes CLK_CHOP to chopdrv through a clock gate, so that
// chopping starts and stops by withholding edges, and keeps in `ph` a copy of chopdrv's divider, so that
// it stops only on whole chopper periods:
//   run  (CHOP_EN high, TEST low)       every edge passes;
//   stop (CHOP_EN low, TEST low)        edges pass until ph = A, then none;
//   TEST high, TEST_B low               static test mode "hold phase A": as stop;
//   TEST high, TEST_B high              static test mode "hold phase B": edges pass until ph = B, then none.
// VALID rises after N_VALID whole chopper periods of running, counted from reset release or from the start
// of chopping, and falls at the first clock edge after the synchronised pins show a stop or a test mode,
// or at once (asynchronously) when RST_N falls.
//
// Timing, one clock period after the synchronisers show a change: chopping starts at the second CLK_CHOP
// edge after run is seen (drv_en rises one edge ahead of the first passed edge, so chopdrv's EN is never
// released at the edge it would have to toggle on); drv_en falls one edge after ph has returned to A.
//
// Registers (16 flip-flops, all reset asynchronously by RST_N, so no output is unknown after reset):
//   rst_sync[1:0]  RST_N's two-stage synchroniser: asserted at once, released on CLK_CHOP, so that no
//                  register leaves reset on an edge that some see and others miss
//   ce_sync[1:0]   CHOP_EN's two-stage synchroniser (an asynchronous pin)
//   t_sync[1:0]    TEST's two-stage synchroniser (an asynchronous pin)
//   tb_q           TEST_B, one stage: it is read only while the synchronised TEST is high (hold_b below), and
//                  the datasheet has it set before TEST rises and held while TEST is high, so in legal use it
//                  is stable for two clock periods before it is read; if it moves while TEST is high, this
//                  stage still has a whole 5 us clock period to resolve before hold_b uses it
//   ph             chopdrv's divider: 0 = phase A. Clocked by the gated clock itself, so it toggles on
//                  exactly the edges that chopdrv sees; 0 whenever drv_rst_n or drv_en is low
//   en_q           chopdrv's EN (drv_en): high while chopping or while phase B is held or still to leave;
//                  low holds chopdrv in phase A while stopped, so its divider is put back in step with ph at
//                  every stop. A register, not logic, because chopdrv takes EN as an asynchronous reset and
//                  a glitch on it would swap the phase
//   cnt            passed edges of running, 0 .. 2*N_VALID-1 (6 bits for N_VALID = 32); it counts edges, not
//                  ph's returns to A, so that a start in phase B (leaving "hold phase B" for run) also counts
//                  whole periods of running (2*N_VALID clock periods)
//   valid_q        VALID, registered so the pin never glitches
module chop_ctrl #(
    // N_VALID: whole chopper periods of running before VALID rises. The power-up bench (RST_N high from the
    // start, 10 us supply ramp) has the reading settled within 5 pA 93-203 us after the supply is final,
    // once the bias block's ready signal has released the headstage tail filter's bypass (the design
    // review, RV-8); the project's row on that bench bounds it at 320 us, which is what 32 periods of
    // 10 us give. Counted from reset release with CHOP_EN high, VALID rises at the (2*N_VALID + 3)th rising
    // CLK_CHOP edge after RST_N rises (330-335 us at 200 kHz): two edges of the reset synchroniser, one of
    // drv_en's lead, then 2*N_VALID passed edges.
    parameter int N_VALID = 32
) (
    input  logic clk,       // CLK_CHOP, 200 kHz
    input  logic rst_n,     // RST_N, asynchronous, active low
    input  logic chop_en,   // CHOP_EN, asynchronous
    input  logic test,      // TEST, asynchronous (static test modes)
    input  logic test_b,    // TEST_B: with TEST high, 0 holds phase A and 1 holds phase B
    output logic drv_clk,   // to chopdrv CLK: CLK_CHOP through the clock gate
    output logic drv_rst_n, // to chopdrv RST_N
    output logic drv_en,    // to chopdrv EN
    output logic valid      // VALID pin
);
    localparam int EDGES = 2 * N_VALID;
    localparam int CW = $clog2(EDGES);

    logic [1:0] rst_sync, ce_sync, t_sync;
    logic tb_q, ph, en_q, valid_q;
    logic [CW-1:0] cnt;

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

    logic rs, run, hold_b, gate;
    assign rs     = rst_sync[1];                // out of reset, synchronously
    assign run    = rs & ce_sync[1] & ~t_sync[1];
    assign hold_b = t_sync[1] & tb_q;           // the phase a test mode holds: 1 = B
    // pass the next edge: always while running, else until ph reaches the held phase (A unless hold_b);
    // never while en_q is low (chopdrv held in A)
    assign gate   = en_q & (run | (ph ^ hold_b));

    // ---- clock gate: a latch transparent while CLK is low, ANDed with CLK, so the gated clock has only
    // whole pulses. After synthesis it is the kit's integrated cell sky130_fd_sc_hd__dlclkp_1, instantiated
    // here under SYNTHESIS (Yosys maps no latch-and-gate pair to it by itself; the integrated cell keeps the
    // latch and the AND together, and its Liberty states the gating check for the timing tools); in
    // simulation the two lines below it are the same function.
    logic gclk;
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 u_cg (.CLK(clk), .GATE(gate), .GCLK(gclk));
`else
    logic gate_l;
    always @(clk or gate) if (!clk) gate_l <= gate;
    assign gclk = clk & gate_l;
`endif

    // ---- chopdrv's divider, on the edges that chopdrv sees
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) ph <= 1'b0;
        else        ph <= ~ph;

    // ---- chopdrv's EN: rises one edge before the first passed edge, falls one edge after ph is back at A
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) en_q <= 1'b0;
        else        en_q <= rs & (run | hold_b | ph);

    // ---- VALID: 2*N_VALID passed edges of running; cleared whenever not running
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cnt     <= '0;
            valid_q <= 1'b0;
        end else if (!run) begin
            cnt     <= '0;
            valid_q <= 1'b0;
        end else if (gate && !valid_q) begin
            cnt     <= cnt + 1'b1;
            valid_q <= (cnt == CW'(EDGES - 1));
        end

    assign drv_clk   = gclk;
    assign drv_rst_n = rs;
    assign drv_en    = en_q;
    assign valid     = valid_q;
endmodule
