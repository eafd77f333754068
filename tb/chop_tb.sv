// chop_tb: self-checking Icarus bench of the chopper control logic around the model.
//
// chop_ctrl (rtl/chop_ctrl.sv) drives clamp_model (model/clamp_model.sv, the model cell, its nominal
// parameters, noise included) with PH, the phase. CLK_CHOP runs at 200 kHz, at 50 % duty but for one
// stretch at 45 % (its rising edges stay on the same grid). The bench drives resets at several points of
// a PH period and releases them just before, just after and between CLK_CHOP edges, CHOP_EN off and on,
// both static test modes (TEST_B set before TEST rises and held until TEST has fallen), clamp steps of
// V_clamp and an injected current. The pins change 1 us after a clock edge, or asynchronously for RST_N's
// fall. It checks:
//   - no output of chop_ctrl is unknown (X or Z) from 1 ns after RST_N is first asserted (the registers
//     start unknown, RST_N high, and are reset by its fall);
//   - RST_N low: VALID low and PH in phase A within 10 ns;
//   - PH moves only within 10 ns after a rising CLK_CHOP edge or RST_N's fall, and no level of PH lasts
//     less than one clock period unless RST_N ends it (no runt, whatever the clock's duty);
//   - PH and VALID 200 ns after every rising edge against the specification's modes, as an edge count:
//     the mode that acts at an edge is the one that the pins showed at the edge two before (two
//     synchroniser stages; RST_N low at any of the three edges acts as reset). Reset and stop and
//     "hold phase A" put PH in A, "hold phase B" in B, running toggles it; VALID rises at the 2 N_VALID-th
//     toggle of running (N_VALID whole periods of PH) and falls in any other mode;
//   - while VALID is high and the cell has settled, the reading, OUT - VMID averaged over 20 whole PH
//     periods, equals the model's transimpedance at that V_clamp, R_f G(V_clamp) (25 MOhm at 0.5 V; the
//     chopped gain G follows V_clamp, 0.46 % over 0.42-0.58 V at tt), x i_m (the model's membrane current
//     over the same window) within 11 pA.
//     The tolerance: the model's nominal noise (in_white 1.49e-27 A^2/Hz, 3.86 pA over 10 kHz) leaves
//     sqrt(S/(2 x 200 us)) = 1.9 pA rms on a 200 us average, 9.7 pA at 5 sigma; the CFIA's offset
//     (-5.8 uV at OUT) is 0.23 pA, the headstage's finite gain 3 ppm, the membrane's transient 5 ms after a
//     80 mV step under 0.5 pA, and the ripple sums to nothing over whole periods. A phase held by mistake
//     (the held gain, 1.9876 against 2.0000) moves a 15 nA reading by 93 pA.
// Each check fails at most once a mode segment. Prints one line "FAIL ..." for each failed check and,
// last, "checks = N" and "failures = N".
// Build: iverilog -g2012 -o chop_tb.vvp rtl/chop_ctrl.sv model/clamp_model.sv tb/chop_tb.sv

`timescale 1ns / 1ps

module chop_tb;
  localparam real    T_CLK   = 5000.0;  // CLK_CHOP period, ns (200 kHz)
  localparam integer N_VALID = 32;
  localparam integer TOGGLES = 2 * N_VALID;
  localparam real    TOL_A   = 11e-12;

  // ---- pins, the logic, the model ----
  logic clk = 1'b0, rst_n = 1'b1, chop_en = 1'b1, test = 1'b0, test_b = 1'b0;
  wire ph, valid;
  real v_clamp = 0.5, i_src = 15e-9;
  real out, i_m;
  real t_high = T_CLK / 2;              // CLK_CHOP's high time; its rising edges stay on the 5 us grid

  // on the gate-level netlist (GATES defined) N_VALID is the synthesised one, the RTL's default 32
`ifdef GATES
  chop_ctrl dut (
`else
  chop_ctrl #(.N_VALID(N_VALID)) dut (
`endif
    .clk(clk), .rst_n(rst_n), .chop_en(chop_en), .test(test), .test_b(test_b), .ph(ph), .valid(valid));

  clamp_model #(.CELL(1)) model (
    .v_clamp(v_clamp), .i_src(i_src), .phase_b(ph), .out(out), .i_m(i_m));

  // rising edges every T_CLK from T_CLK/2; each falls t_high after its rise (t_high read at the rise)
  initial begin
    #(T_CLK / 2);
    forever begin
      clk = 1'b1;
      fork
        #(t_high) clk = 1'b0;
      join_none
      #(T_CLK);
    end
  end

  // ---- failures ----
  integer failures = 0, checks = 0;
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

  bit     armed = 1'b0;           // RST_N has been asserted once: the checks run
  bit     x_armed = 1'b0;         // and 1 ns has passed since: the unknown-output check runs
  integer segment = 0;            // counts mode changes of the pins
  bit     f_ph, f_valid, f_edge, f_runt;   // per-segment flags, so that a check fails once a segment

  task automatic set_pins(logic r, logic ce, logic t, logic tb);
    integer was;
    was = mode_of(rst_n, chop_en, test, test_b);
    rst_n = r; chop_en = ce; test = t; test_b = tb;
    if (mode_of(r, ce, t, tb) != was) begin
      segment = segment + 1;
      {f_ph, f_valid, f_edge, f_runt} = '0;
    end
  endtask

  // ---- unknown outputs ----
  bit x_seen [0:1];
  always @(ph or valid or clk)
    if (x_armed) begin
      if ($isunknown(ph)    && !x_seen[0]) begin x_seen[0] = 1; fail("PH is unknown"); end
      if ($isunknown(valid) && !x_seen[1]) begin x_seen[1] = 1; fail("VALID is unknown"); end
    end

  // ---- RST_N asserted: everything low at once ----
  realtime t_rst_fall = -1e9;
  always @(negedge rst_n) begin
    t_rst_fall = $realtime;
    if (armed) begin
      #10;
      checks = checks + 1;
      if (valid !== 1'b0) fail("VALID not low 10 ns after RST_N fell");
      if (ph !== 1'b0) fail("PH not in phase A 10 ns after RST_N fell");
    end
  end

  // ---- PH moves only just after a rising clock edge or RST_N's fall; no runt ----
  realtime t_clk_rise = -1e9, t_ph = 0;
  always @(posedge clk) t_clk_rise = $realtime;
  always @(ph) if (armed && !$isunknown(ph)) begin
    checks = checks + 1;
    if ($realtime - t_clk_rise > 10 && $realtime - t_rst_fall > 10 && !f_edge) begin
      f_edge = 1;
      fail($sformatf("PH moved %0.1f ns after the last rising CLK_CHOP edge, not at one", $realtime - t_clk_rise));
    end
    if ($realtime - t_ph < T_CLK - 1 && $realtime - t_rst_fall > 10 && !f_runt) begin
      f_runt = 1;
      fail($sformatf("PH held a level for %0.1f ns, less than a clock period", $realtime - t_ph));
    end
    t_ph = $realtime;
  end

  // ---- the specification's modes as an edge count ----
  // the pins sampled at the last two rising edges (index 1: the edge before the last)
  integer mode_at [0:1] = '{M_RESET, M_RESET};
  logic   rst_at  [0:1] = '{1'b0, 1'b0};
  logic   exp_ph = 1'b0, exp_valid = 1'b0;
  integer toggles = 0;            // toggles of running since running began

  always @(posedge clk) begin
    integer acting;
    // the mode that acts at this edge: the pins at the edge two before; RST_N low at any of three edges resets
    acting = (!rst_n || !rst_at[0] || !rst_at[1]) ? M_RESET : mode_at[1];
    case (acting)
      M_RUN: begin
        exp_ph = ~exp_ph;
        toggles = toggles + 1;
        if (toggles >= TOGGLES) exp_valid = 1'b1;
      end
      M_HOLD_B: begin exp_ph = 1'b1; toggles = 0; exp_valid = 1'b0; end
      default:  begin exp_ph = 1'b0; toggles = 0; exp_valid = 1'b0; end
    endcase
    mode_at[1] = mode_at[0];
    rst_at[1] = rst_at[0];
    mode_at[0] = mode_of(rst_n, chop_en, test, test_b);
    rst_at[0] = rst_n;
    #200;
    if (armed) begin
      checks = checks + 1;
      if (ph !== exp_ph && !f_ph) begin
        f_ph = 1;
        fail($sformatf("PH is %b after a rising edge, the modes give %b (toggle %0d of running)", ph, exp_ph,
                       toggles));
      end
      if (valid !== exp_valid && !f_valid) begin
        f_valid = 1;
        fail($sformatf("VALID is %b after a rising edge, the modes give %b (toggle %0d of running)", valid,
                       exp_valid, toggles));
      end
    end
  end

  // RST_N is asynchronous: the model's state follows it at once
  always @(negedge rst_n) begin exp_ph = 1'b0; exp_valid = 1'b0; toggles = 0; end

  // ---- the reading against the known answer ----
  task automatic check_reading(string what);
    real int0, isum, reading, current, tz;
    integer k;
    checks = checks + 1;
    if (valid !== 1'b1) begin
      fail($sformatf("%s: VALID is low where the reading should be valid", what));
      return;
    end
    int0 = model.out_int;
    isum = 0.0;
    for (k = 0; k < 200; k++) begin    // 20 PH periods, i_m sampled every 1 us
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
    // the model's transimpedance at this V_clamp: R_f times its chopped gain there
    tz = model.rf_ohm * (model.cfia_g + model.cfia_g_slope * (v_clamp - model.cfia_vcl0_v));
    if (reading / tz - current > TOL_A || current - reading / tz > TOL_A)
      fail($sformatf("%s: reading %.4f nA against i_m %.4f nA (tolerance %.0f pA)", what, reading / tz * 1e9,
                     current * 1e9, TOL_A * 1e12));
    else
      $display("reading %-40s %9.4f nA, i_m %9.4f nA, difference %7.2f pA", what, reading / tz * 1e9,
               current * 1e9, (reading / tz - current) * 1e12);
  endtask

  // n CLK_CHOP rising edges, then 1 us: the pins never change in the time step of a clock edge, whose order
  // against the flops' sampling a zero-delay simulation leaves open (the RTL and the netlist took it apart)
  task automatic edges(integer n);
    repeat (n) @(posedge clk);
    #1000;
  endtask

  // running: wait for VALID's count and a little more
  task automatic run_until_valid();
    edges(TOGGLES + 12);
    checks = checks + 1;
    if (valid !== 1'b1) fail("VALID still low 2 N_VALID + 12 edges after run");
  endtask

  // a reset while running: RST_N falls delta ns after PH entered phase B, is held 12 us, and is released at
  // offset ns from a CLK_CHOP rising edge (negative: before it)
  task automatic reset_at(real delta, real offset);
    @(posedge ph);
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
    // 5. resets at several points of a PH period, released before, after and between edges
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
    // 8. a 45 % clock: a stop and a start under it, and the reading
    t_high = 0.45 * T_CLK;
    edges(4);
    set_pins(1'b1, 1'b0, 1'b0, 1'b0);
    edges(9);
    set_pins(1'b1, 1'b1, 1'b0, 1'b0);
    run_until_valid();
    check_reading("8 nA injected, 45 % clock");
    t_high = T_CLK / 2;
    edges(4);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
