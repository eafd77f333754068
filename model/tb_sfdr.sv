// tb_sfdr: the SFDR row's record on the model (the specification: SFDR for an 18 nA, 1 kHz sine, on the
// model). No cell (the electrode's 20 pF only); i_src = 18 nA sin(2 pi 1 kHz t); the choppers run, phase_b
// from a divider in the bench (half a chopper period a state). After a start-up of START_CYCLES whole sine
// cycles the bench writes the reading OUT - VMID averaged over each whole chopper period, one value a line
// (V), for CYCLES whole sine cycles: coherent sampling at f_chop, CYCLES * f_chop / 1 kHz values.
// measure/spectrum.py reads the file and prints sfdr_db (its --rate is f_chop, 100 kHz by default).
// Run: vvp ... +params=FILE +out=FILE [+seed=N] (without +params, the nominal parameters).
//
// The model's step here is 250 ns, not its default 10 ns: every section advances by its exact solution,
// the readings are exact integrals over whole periods, the noise is refreshed every 0.5 us (the same draws
// at any step that divides it), and a step of 250 ns adds 125 ns of delay a section, which moves no
// harmonic. Run at 100 ns and 250 ns on the full 100 sine cycles, nominal parameters with their noise and
// with cfia_a3 = 0.5, the SFDR agreed to 0.0001 dB (82.6605 against 82.6606 dB, 50.1014 against 50.1013 dB;
// 23 December 2026), at 0.49 of the CPU time (6.9 s against 14.1 s); an earlier run at 10 ns and 100 ns on
// 20 sine cycles agreed as well (87.2179 and 50.0933 dB). The input sine is refreshed every
// model step (held over it).

`timescale 1ns / 1ps

module tb_sfdr;
  parameter real    DT_S         = 250e-9;
  parameter real    F_SIG_HZ     = 1e3;
  parameter real    AMP_A        = 18e-9;
  parameter integer START_CYCLES = 2;
  parameter integer CYCLES       = 100;  // 0.1 s, 10,000 readings at 100 kHz: bins of 10 Hz

  localparam real PI = 3.141592653589793;

  real v_clamp = 0.5, i_src = 0.0;
  logic phase_b = 1'b0;
  real out, i_m;

  clamp_model #(.DT_S(DT_S), .CELL(0)) dut (
    .v_clamp(v_clamp), .i_src(i_src), .phase_b(phase_b), .out(out), .i_m(i_m));

  // a span as a whole number of model steps, or stop
  function automatic integer steps_of(real span, string what);
    real want;
    integer n;
    want = span / DT_S;
    n = $rtoi(want + 0.5);
    if (n < 1 || (n - want) > 1e-6 * want || (want - n) > 1e-6 * want)
      $fatal(1, "tb_sfdr: %s (%g s) is not a whole number of %g s steps", what, span, DT_S);
    return n;
  endfunction

  integer n_half, n_period, per_cycle, fd;
  string fname;

  initial begin
    real int0, w_step;
    integer k, m, n_out;
    if (!$value$plusargs("out=%s", fname)) $fatal(1, "tb_sfdr: no +out=FILE");
    wait (dut.ready);
    n_half = steps_of(0.5 / dut.fchop_hz, "half a chopper period");
    n_period = 2 * n_half;
    per_cycle = $rtoi(dut.fchop_hz / F_SIG_HZ + 0.5);
    if (per_cycle * F_SIG_HZ != dut.fchop_hz)
      $fatal(1, "tb_sfdr: f_chop %g Hz is not a whole multiple of the sine's %g Hz: no coherent record",
             dut.fchop_hz, F_SIG_HZ);
    fd = $fopen(fname, "w");
    if (fd == 0) $fatal(1, "tb_sfdr: cannot write '%s'", fname);
    w_step = 2.0 * PI * F_SIG_HZ * DT_S;
    fork
      // the divider: one phase for half a chopper period
      forever begin
        #(n_half * DT_S * 1e9);
        phase_b = ~phase_b;
      end
      // the sine, refreshed every step (the model samples it half a step later)
      for (k = 1; ; k++) begin
        #(DT_S * 1e9);
        i_src = AMP_A * $sin(w_step * k);
      end
      // the record
      begin
        #(START_CYCLES * per_cycle * n_period * DT_S * 1e9);
        n_out = CYCLES * per_cycle;
        for (m = 0; m < n_out; m++) begin
          int0 = dut.out_int;
          #(n_period * DT_S * 1e9);
          $fdisplay(fd, "%.12e", (dut.out_int - int0) / (n_period * DT_S));
        end
        $fclose(fd);
        $display("tb_sfdr: %0d readings of %g s written to %s", n_out, n_period * DT_S, fname);
        $finish;
      end
    join
  end
endmodule
