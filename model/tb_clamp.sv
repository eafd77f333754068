// tb_clamp: the model bench's channel run on the model (benches/model/channel.sp on the analog core's
// transistors), for the model's agreement with the channel. The model cell on the electrode, noise off; at
// V_clamp 0.42 V and then 0.58 V the model starts from its settled state (an operating point, phase A held),
// chops from 5 us on (PH's first toggle in the bench rig) for 1 whole period and is read over the next
// (OUT - VMID and i_m, each averaged over that period), as the deck.
// Prints
//   read_lo_v, read_hi_v = the reading at each level (V; each carries the chopped gain at its V_clamp)
//   tz_mohm = change of the reading over the change of i_m (MOhm)
//   dim_na  = that change of i_m (nA; 0.16 V / 19 MOhm = 8.42 nA is the known answer)
// Run: vvp ... +params=FILE (the model's parameters at a corner; without it, the nominal ones).

`timescale 1ns / 1ps

module tb_clamp;
  localparam real DT_S = 10e-9;
  localparam integer SETTLE_PERIODS = 1;   // whole chopper periods from the first swap to the read window
  localparam integer READ_PERIODS = 1;     // whole chopper periods read

  real v_clamp = 0.42, i_src = 0.0;
  logic phase_b = 1'b0;
  real out, i_m;

  clamp_model #(.DT_S(DT_S), .CELL(1), .NOISE(0)) dut (
    .v_clamp(v_clamp), .i_src(i_src), .phase_b(phase_b), .out(out), .i_m(i_m));

  integer n_half;   // steps in half a chopper period
  real read_lo, im_lo, read_hi, im_hi;

  // half a chopper period as a whole number of model steps, or stop
  function automatic integer half_period_steps();
    real want;
    integer n;
    want = 0.5 / dut.fchop_hz / DT_S;
    n = $rtoi(want + 0.5);
    if (n < 1 || (n - want) > 1e-6 * want || (want - n) > 1e-6 * want)
      $fatal(1, "tb_clamp: half a chopper period (%g s) is not a whole number of %g s steps",
             0.5 / dut.fchop_hz, DT_S);
    return n;
  endfunction

  // one clamp level: settle, chop SETTLE_PERIODS, read READ_PERIODS; returns the averages
  task automatic run_level(real level, output real reading, output real current);
    real int0, isum;
    integer k, n_read;
    phase_b = 1'b0;
    #(2.0 * n_half * 2 * DT_S * 1e9);   // phase A held for two periods: no longer chopping
    v_clamp = level;
    #(DT_S * 1e9);
    dut.settle();
    #(5000);                            // PH's first toggle, A -> B, at 5 us
    fork
      begin : divider
        forever begin
          phase_b = ~phase_b;
          #(n_half * DT_S * 1e9);
        end
      end
      begin
        #(SETTLE_PERIODS * 2 * n_half * DT_S * 1e9);
        int0 = dut.out_int;
        n_read = READ_PERIODS * 2 * n_half;
        isum = 0.0;
        for (k = 0; k < n_read; k++) begin
          isum = isum + i_m;
          #(DT_S * 1e9);
        end
        reading = (dut.out_int - int0) / (n_read * DT_S);
        current = isum / n_read;
        disable divider;
      end
    join
  endtask

  initial begin
    real tz, dim;
    wait (dut.ready);
    n_half = half_period_steps();
    run_level(0.42, read_lo, im_lo);
    run_level(0.58, read_hi, im_hi);
    dim = im_hi - im_lo;
    if (dim == 0.0) $fatal(1, "tb_clamp: i_m did not change between the clamp levels");
    tz = (read_hi - read_lo) / dim;
    $display("read_lo_v = %.9g", read_lo);
    $display("read_hi_v = %.9g", read_hi);
    $display("tz_mohm = %.7f", tz / 1e6);
    $display("dim_na = %.7f", dim * 1e9);
    $finish;
  end
endmodule
