// chop_tb: self-checking Icarus bench of the chopper control logic around the model.
//
// chop_ctrl (rtl/chop_ctrl.sv) drives a behavioural stand-in for chopdrv's divider (it toggles on DRV_CLK's
// rising edge and holds phase A while DRV_RST_N or DRV_EN is low, as chopdrv does), whose phase drives
// clamp_model (model/clamp_model.sv) with the model cell and its nominal parameters, noise included.
// CLK_CHOP runs at 200 kHz throughout. The bench drives resets at several points of a chopper period and
// releases them just before, just after and between CLK_CHOP edges, CHOP_EN off and on, both static test
// modes (TEST_B set before TEST rises and held until TEST has fallen), clamp steps of V_clamp and an
// injected current, and checks:
//   - no output of chop_ctrl is unknown (X or Z) from 1 ns after RST_N is first asserted (the registers
//     start unknown, RST_N high, and are reset by its fall);
//   - RST_N low: VALID and DRV_RST_N low and the divider in phase A within 10 ns;
//   - every passed DRV_CLK edge finds DRV_EN and DRV_RST_N high, and high for at least 1 us;
//   - chopping starts within 4 CLK_CHOP edges of reset release or of run (CHOP_EN high, TEST low), and no
//     edge passes from the 6th edge after a stop or a test mode is set;
//   - each stop of chopping (no passed edge for 1.5 clock periods) ends after an even number of passed
//     edges from phase A (an odd number where "hold phase B" stops it), and the divider then holds A (TEST
//     high with TEST_B low, or stop) or B (TEST and TEST_B high);
//   - VALID rises exactly at the 2 N_VALID-th passed edge of running, counted from the first passed edge
//     after reset release or run (N_VALID whole chopper periods: the phase-A half before that edge and
//     N_VALID - 1/2 periods of edges), and stays high while running;
//   - VALID is low from the 3rd CLK_CHOP edge after a stop or a test mode is set (two synchroniser stages
//     and its register) and whenever chopping has stopped;
//   - while VALID is high and the cell has settled, the reading, OUT - VMID averaged over 20 whole chopper
//     periods, equals 25 MOhm x i_m (the model's membrane current over the same window) within 11 pA.
//     The tolerance: the model's nominal noise (in_white 1.49e-27 A^2/Hz, 3.86 pA over 10 kHz) leaves
//     sqrt(S/(2 x 200 us)) = 1.9 pA rms on a 200 us average, 9.7 pA at 5 sigma; the CFIA's offset
//     (-5.8 uV at OUT) is 0.23 pA, the headstage's finite gain 3 ppm, the membrane's transient 5 ms after a
//     80 mV step under 0.5 pA, and the ripple sums to nothing over whole periods. A phase held by mistake
//     (the held gain, 1.9876 against 2.0000) moves a 15 nA reading by 93 pA.
// Prints one line "FAIL ..." for each failed check and, last, "failures = N".
// Build: iverilog -g2012 -o chop_tb.vvp rtl/chop_ctrl.sv model/clamp_model.sv tb/chop_tb.sv

`timescale 1ns / 1ps

module chop_tb;
  localparam real    T_CLK   = 5000.0;  // CLK_CHOP period, ns (200 kHz)
  localparam integer N_VALID = 32;
  localparam integer EDGES   = 2 * N_VALID;
  localparam real    TZ      = 25e6;
  localparam real    TOL_A   = 11e-12;

  // ---- pins, the logic, the divider, the model ----
  logic clk = 1'b0, rst_n = 1'b1, chop_en = 1'b1, test = 1'b0, test_b = 1'b0;
  wire drv_clk, drv_rst_n, drv_en, valid;
  real v_clamp = 0.5, i_src = 15e-9;
  real out, i_m;
  logic div_b = 1'b0;   // chopdrv's divider: 0 = phase A

  // on the gate-level netlist (GATES defined) N_VALID is the synthesised one, the RTL's default 32
`ifdef GATES
  chop_ctrl dut (
`else
  chop_ctrl #(.N_VALID(N_VALID)) dut (
`endif
    .clk(clk), .rst_n(rst_n), .chop_en(chop_en), .test(test), .test_b(test_b),
    .drv_clk(drv_clk), .drv_rst_n(drv_rst_n), .drv_en(drv_en), .valid(valid));

  always @(posedge drv_clk or negedge drv_rst_n or negedge drv_en)
    if (!drv_rst_n || !drv_en) div_b <= 1'b0;
    else div_b <= ~div_b;

  clamp_model #(.CELL(1)) model (
    .v_clamp(v_clamp), .i_src(i_src), .phase_b(div_b), .out(out), .i_m(i_m));

  always #(T_CLK / 2) clk = ~clk;

  // ---- failures ----
  integer failures = 0;
  task automatic fail(string what);
    failures = failures + 1;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // ---- the pins' mode ----
  localparam integer M_RESET = 0, M_RUN = 1, M_STOP = 2, M_HOLD_A = 3, M_HOLD_B = 4;
  function automatic integer mode_of(logic r, logic ce, logic t, logic tb);
    if (!r) return M_RESET;
    if (t) return tb ? M_HOLD_B : M_HOLD_A;
    return ce ? M_RUN : M_STOP;
  endfunction

  integer mode = M_RUN;
  integer edges_since = 0;        // CLK_CHOP rising edges since the mode last changed
  integer segment = 0;            // counts mode changes
  bit     armed = 1'b0;           // RST_N has been asserted once: the checks run
  bit     x_armed = 1'b0;         // and 1 ns has passed since: the unknown-output check runs
  integer halt_phase = 0;         // the phase that the last stop or test mode holds (0 A, 1 B)
  bit     halt_seen = 1'b0;       // a stop or test mode was set while the present burst ran

  bit     burst_open = 1'b0;
  integer burst_count = 0;        // passed edges in the present burst
  logic   burst_p0 = 1'b0;        // the divider's phase before the burst's first edge
  logic   div_mid = 1'b0;         // the divider at CLK_CHOP's last falling edge (stable mid-period)
  realtime t_pass = 0;
  integer run_count = 0;          // passed edges of running in this segment
  bit     run_exact = 1'b0;       // this run segment began with chopping stopped: VALID's count is exact
  // per-segment flags, so that a check fails once a segment
  bit f_start, f_stopped, f_valid_low, f_valid_count, f_valid_held;

  task automatic set_pins(logic r, logic ce, logic t, logic tb);
    integer m;
    rst_n = r; chop_en = ce; test = t; test_b = tb;
    m = mode_of(r, ce, t, tb);
    if (m != mode) begin
      mode = m;
      edges_since = 0;
      segment = segment + 1;
      {f_start, f_stopped, f_valid_low, f_valid_count, f_valid_held} = '0;
      if (m == M_STOP || m == M_HOLD_A) begin halt_phase = 0; halt_seen = 1'b1; end
      if (m == M_HOLD_B) begin halt_phase = 1; halt_seen = 1'b1; end
      run_count = 0;
      run_exact = (m == M_RUN) && !burst_open;
    end
  endtask

  // ---- unknown outputs ----
  bit x_seen [0:3];
  always @(drv_clk or drv_rst_n or drv_en or valid or clk)
    if (x_armed) begin
      if ($isunknown(drv_clk)   && !x_seen[0]) begin x_seen[0] = 1; fail("DRV_CLK is unknown"); end
      if ($isunknown(drv_rst_n) && !x_seen[1]) begin x_seen[1] = 1; fail("DRV_RST_N is unknown"); end
      if ($isunknown(drv_en)    && !x_seen[2]) begin x_seen[2] = 1; fail("DRV_EN is unknown"); end
      if ($isunknown(valid)     && !x_seen[3]) begin x_seen[3] = 1; fail("VALID is unknown"); end
    end

  // ---- when DRV_EN and DRV_RST_N last moved ----
  realtime t_en = 0, t_rst = 0;
  always @(drv_en) t_en = $realtime;
  always @(drv_rst_n) t_rst = $realtime;

  // ---- RST_N asserted: everything low at once ----
  always @(negedge rst_n)
    if (armed) begin
      #10;
      if (valid !== 1'b0) fail("VALID not low 10 ns after RST_N fell");
      if (drv_rst_n !== 1'b0) fail("DRV_RST_N not low 10 ns after RST_N fell");
      if (div_b !== 1'b0) fail("the divider not in phase A 10 ns after RST_N fell");
    end

  // ---- passed edges ----

  always @(negedge clk) div_mid = div_b;

  always @(posedge drv_clk) if (armed) begin
    if (drv_en !== 1'b1 || drv_rst_n !== 1'b1 || $realtime - t_en < 1000 || $realtime - t_rst < 1000)
      fail("a DRV_CLK edge passed with DRV_EN or DRV_RST_N low or released less than 1 us before");
    if (!burst_open) begin
      burst_open = 1'b1;
      burst_count = 0;
      burst_p0 = div_mid;
      halt_seen = (mode == M_STOP || mode == M_HOLD_A || mode == M_HOLD_B);
    end
    burst_count = burst_count + 1;
    t_pass = $realtime;
    if (mode != M_RUN && mode != M_RESET && edges_since >= 6 && !f_stopped) begin
      f_stopped = 1;
      fail($sformatf("an edge passed %0d CLK_CHOP edges after a stop or test mode was set", edges_since));
    end
    if (mode == M_RUN) begin
      run_count = run_count + 1;
      fork
        check_valid_count(segment, run_count);
      join_none
    end
  end

  // VALID 100 ns after a passed edge of running: low before the 2 N_VALID-th, high from it on
  task automatic check_valid_count(integer seg, integer n);
    #100;
    if (seg != segment || !run_exact) return;
    if (n < EDGES && valid === 1'b1 && !f_valid_count) begin
      f_valid_count = 1;
      fail($sformatf("VALID high at passed edge %0d of running, before edge %0d", n, EDGES));
    end
    if (n == EDGES && valid !== 1'b1 && !f_valid_count) begin
      f_valid_count = 1;
      fail($sformatf("VALID not high at passed edge %0d of running", EDGES));
    end
    if (n > EDGES && valid !== 1'b1 && !f_valid_held) begin
      f_valid_held = 1;
      fail($sformatf("VALID low at passed edge %0d of running", n));
    end
  endtask

  // ---- at each CLK_CHOP edge (200 ns after it): starts, stops, VALID low ----
  always @(posedge clk) begin
    edges_since = edges_since + 1;
    #200;
    if (armed) begin
      // chopping stopped: close the burst and judge where it stopped
      if (burst_open && $realtime - t_pass > 1.5 * T_CLK) begin
        burst_open = 1'b0;
        if (mode == M_RESET) ;  // RST_N cut it: any phase, the divider was reset
        else if (!halt_seen) fail("chopping stopped with no stop or test mode set");
        else begin
          if ((burst_p0 ^ burst_count[0]) != halt_phase[0])
            fail($sformatf("chopping stopped after %0d passed edges from phase %s: it holds %s, not %s",
                           burst_count, burst_p0 ? "B" : "A", (burst_p0 ^ burst_count[0]) ? "B" : "A",
                           halt_phase ? "B" : "A"));
          if (div_b !== halt_phase[0])
            fail($sformatf("the divider holds phase %s after a stop that holds %s", div_b ? "B" : "A",
                           halt_phase ? "B" : "A"));
        end
      end
      // VALID low from the 3rd edge of a stop or test mode, and whenever chopping has stopped
      if (valid === 1'b1 && !f_valid_low) begin
        if (mode != M_RUN && edges_since >= 3) begin
          f_valid_low = 1;
          fail($sformatf("VALID high %0d CLK_CHOP edges into a stop or test mode", edges_since));
        end else if (!burst_open && mode == M_RUN && edges_since > 4) begin
          f_valid_low = 1;
          fail("VALID high while chopping has stopped");
        end
      end
      // chopping started within 4 edges of run
      if (mode == M_RUN && edges_since == 5 && run_count == 0 && !f_start) begin
        f_start = 1;
        fail("chopping did not start within 4 CLK_CHOP edges of run or of reset release");
      end
    end
  end

  // ---- the reading against the known answer ----
  task automatic check_reading(string what);
    real int0, isum, reading, current;
    integer k;
    if (valid !== 1'b1) begin
      fail($sformatf("%s: VALID is low where the reading should be valid", what));
      return;
    end
    int0 = model.out_int;
    isum = 0.0;
    for (k = 0; k < 200; k++) begin    // 20 chopper periods, i_m sampled every 1 us
      #500;
      isum = isum + i_m;
      #500;
      if (valid !== 1'b1) begin
        fail($sformatf("%s: VALID fell while the reading was taken", what));
        return;
      end
    end
    reading = (model.out_int - int0) / 200e-6;
    current = isum / 200.0;
    if (reading / TZ - current > TOL_A || current - reading / TZ > TOL_A)
      fail($sformatf("%s: reading %.4f nA against i_m %.4f nA (tolerance %.0f pA)", what, reading / TZ * 1e9,
                     current * 1e9, TOL_A * 1e12));
    else
      $display("reading %-40s %9.4f nA, i_m %9.4f nA, difference %7.2f pA", what, reading / TZ * 1e9,
               current * 1e9, (reading / TZ - current) * 1e12);
  endtask

  // wait for n rising CLK_CHOP edges
  // n CLK_CHOP rising edges, then 1 us: the pins never change in the time step of a clock edge, whose order
  // against the flops' sampling a zero-delay simulation leaves open (the RTL and the netlist took it apart)
  task automatic edges(integer n);
    repeat (n) @(posedge clk);
    #1000;
  endtask

  // running: wait for VALID's count and a little more
  task automatic run_until_valid();
    edges(EDGES + 12);
    if (valid !== 1'b1) fail("VALID still low 2 N_VALID + 12 edges after run");
  endtask

  // a reset while running: RST_N falls delta ns after the divider entered phase B, is held 12 us, and is
  // released at offset ns from a CLK_CHOP rising edge (negative: before it)
  task automatic reset_at(real delta, real offset);
    @(posedge div_b);
    #(delta);
    set_pins(1'b0, chop_en, test, test_b);
    #(12000);
    @(posedge clk);
    #(T_CLK + offset);
    set_pins(1'b1, chop_en, test, test_b);
  endtask

  initial begin
    wait (model.ready);
    // power-up with RST_N deasserted: the registers are unknown until RST_N is asserted
    #100;
    armed = 1'b1;
    set_pins(1'b0, 1'b1, 1'b0, 1'b0);
    #1;
    x_armed = 1'b1;
    #(20000);
    // 1. release between edges; run with 15 nA injected; clamp steps with VALID high
    #1300;
    set_pins(1'b1, 1'b1, 1'b0, 1'b0);
    run_until_valid();
    check_reading("15 nA injected, V_clamp 0.50 V");
    v_clamp = 0.58;
    #(5e6);
    check_reading("15 nA injected, V_clamp 0.58 V");
    // 2. stop and start again, 1.7 us after an edge
    @(posedge clk); #1700;
    set_pins(1'b1, 1'b0, 1'b0, 1'b0);
    edges(40);
    @(posedge clk); #900;
    set_pins(1'b1, 1'b1, 1'b0, 1'b0);
    run_until_valid();
    v_clamp = 0.42;
    #(5e6);
    check_reading("15 nA injected, V_clamp 0.42 V");
    i_src = -12e-9;
    #(1e6);
    check_reading("-12 nA injected, V_clamp 0.42 V");
    // 3. hold phase A, then run
    @(posedge clk); #3100;
    set_pins(1'b1, 1'b1, 1'b1, 1'b0);
    edges(40);
    set_pins(1'b1, 1'b1, 1'b0, 1'b0);
    run_until_valid();
    check_reading("-12 nA injected, after holding phase A");
    // 4. hold phase B (TEST_B set first), then run from phase B
    @(posedge clk); #2000;
    set_pins(1'b1, 1'b1, 1'b0, 1'b1);
    edges(2);
    set_pins(1'b1, 1'b1, 1'b1, 1'b1);
    edges(40);
    set_pins(1'b1, 1'b1, 1'b0, 1'b1);
    run_until_valid();
    set_pins(1'b1, 1'b1, 1'b0, 1'b0);
    check_reading("-12 nA injected, after holding phase B");
    // 5. resets at several points of a chopper period, released before, after and between edges
    reset_at(400, -2);
    run_until_valid();
    reset_at(2600, 2);
    run_until_valid();
    reset_at(5200, 1250);
    run_until_valid();
    reset_at(7700, -2500);
    run_until_valid();
    // 6. a reset while phase B is held, released into "hold phase B", then run
    set_pins(1'b1, 1'b1, 1'b0, 1'b1);
    edges(2);
    set_pins(1'b1, 1'b1, 1'b1, 1'b1);
    edges(20);
    #1100;
    set_pins(1'b0, 1'b1, 1'b1, 1'b1);
    #(12000);
    set_pins(1'b1, 1'b1, 1'b1, 1'b1);
    edges(20);
    set_pins(1'b1, 1'b1, 1'b0, 1'b1);    // TEST falls first, TEST_B after it (the datasheet's order)
    run_until_valid();
    set_pins(1'b1, 1'b1, 1'b0, 1'b0);
    i_src = 8e-9;
    #(1e6);
    check_reading("8 nA injected, after a reset in phase B");
    // 7. stop with CHOP_EN low while TEST is high (hold A) and back
    set_pins(1'b1, 1'b0, 1'b1, 1'b0);
    edges(20);
    set_pins(1'b1, 1'b0, 1'b0, 1'b0);
    edges(20);
    set_pins(1'b1, 1'b1, 1'b0, 1'b0);
    run_until_valid();
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
