// tb_noise: the model's noise current i_n alone, for the density test in tests/test_spectrum.py. The model
// runs with its step equal to its noise refresh (DT_S: 0.5 us, the model's own refresh, unless set), no
// cell, nothing on its inputs; the bench writes i_n (A) once a step, N values, to +out=FILE. At 0.5 us the
// generator makes the sequence that it makes at any model step with that refresh: it counts refreshes.
`timescale 1ns / 1ps

module tb_noise;
  parameter integer N = 524288;
  parameter real DT_S = 0.5e-6;     // the model's step and its noise refresh

  real v_clamp = 0.5, i_src = 0.0;
  logic phase_b = 1'b0;
  real out, i_m;

  clamp_model #(.DT_S(DT_S), .NOISE_DT_S(DT_S)) dut (
    .v_clamp(v_clamp), .i_src(i_src), .phase_b(phase_b), .out(out), .i_m(i_m));

  initial begin
    integer fd, k;
    string fname;
    if (!$value$plusargs("out=%s", fname)) $fatal(1, "tb_noise: no +out=FILE");
    fd = $fopen(fname, "w");
    if (fd == 0) $fatal(1, "tb_noise: cannot write '%s'", fname);
    wait (dut.ready);
    #(DT_S * 1e9);
    for (k = 0; k < N; k++) begin
      $fdisplay(fd, "%.9e", dut.i_n);
      #(DT_S * 1e9);
    end
    $fclose(fd);
    $finish;
  end
endmodule
