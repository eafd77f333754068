// tb_protocol: the clamp-step protocol on the model cell (make protocol; too long for CI). A membrane test
// series of 10 steps of 80 mV around 0.5 V: V_clamp goes 0.5 -> 0.58 -> 0.5 -> 0.42 -> 0.5 and so on, so the
// membrane is held alternately at +80 and -80 mV about the bath. The model runs at its nominal parameters
// (or +params=FILE), noise and ripple on, choppers running; the reading is OUT - VMID averaged over each
// whole chopper period, read as a current through the nominal 25 MOhm.
//
// Each step is a ramp of T_RAMP (400 us) and a hold to T_STEP (6 ms).
// - The ramp: the model has no rails (it is linear), and a step edge asks the headstage for what it cannot
//   give: the electrode's 20 pF takes 1.6 pC for 80 mV, 4 V at HS through C_f (the design review, DR-13).
//   On the channel the headstage saturates; the model would not. A 400 us ramp keeps the current that the
//   model reads, the electrode's C_e dV/dt plus the pipette's, under 20 nA of full scale (18.9 nA at the
//   peak, by the cell's equations), so the model stays where the channel is linear.
// - The length: the membrane relaxes with tau = C_m (R_pip || R_m) = 474 us; 5.6 ms after the ramp is
//   11.8 tau, and what is left of a 15 nA transient, 0.1 pA, is under the readings' own noise.
// Read back from each step (the membrane test's usual reading):
//   settled current I_ss: the mean over the step's last 1 ms; R_t = dV / (I_ss - I_ss before) = R_pip + R_m;
//   the transient I - I_ss from 30 us to 1.5 ms after the ramp, fitted as A exp(-(t - t_end)/tau) (a
//   straight line through ln|I - I_ss|, each reading at its period's middle);
//   the reading lags the current by the chain's delay at low frequencies, d = 1/(Q w0) + 1/(2 pi f_u) (the
//   headstage's pole pair and the CFIA's pole: 6.1 us at nominal), which would raise A by exp(d/tau), 1.3 %:
//   A is taken as the fit's amplitude times exp(-d/tau);
//   a ramp into the cell leaves A = dV (1/R_pip - 1/R_t) (tau/T_RAMP) (1 - exp(-T_RAMP/tau)), so
//   R_pip = 1 / (A / (dV (tau/T_RAMP)(1 - exp(-T_RAMP/tau))) + 1/R_t), R_m = R_t - R_pip,
//   C_m = tau (R_pip + R_m) / (R_pip R_m);
//   the peak: the largest reading in the step's direction, less the settled current before the step.
// Prints a table (and writes it to +out=FILE): each step, then the mean and spread of R_m and C_m against
// 15 MOhm and 150 pF. A fit that meets a reading on the wrong side of I_ss stops the run ($fatal).

`timescale 1ns / 1ps

module tb_protocol;
  parameter real    DT_S     = 10e-9;
  parameter real    T_RAMP   = 400e-6;
  parameter real    T_STEP   = 6e-3;
  parameter real    T_SETTLE = 1e-3;    // read over the step's last 1 ms
  parameter real    FIT_FROM = 30e-6;   // after the ramp's end
  parameter real    FIT_TO   = 1.5e-3;
  parameter integer STEPS    = 10;

  localparam real TZ = 25e6;            // the channel's transimpedance, to read the reading as a current
  localparam real DV = 0.08;
  localparam real V_HOLD = 0.5;
  localparam real PI = 3.141592653589793;
  localparam integer MAX_READ = 2000;

  real v_clamp = V_HOLD, i_src = 0.0;
  logic phase_b = 1'b0;
  real out, i_m;

  clamp_model #(.DT_S(DT_S), .CELL(1)) dut (
    .v_clamp(v_clamp), .i_src(i_src), .phase_b(phase_b), .out(out), .i_m(i_m));

  function automatic integer steps_of(real span, string what);
    real want;
    integer n;
    want = span / DT_S;
    n = $rtoi(want + 0.5);
    if (n < 1 || (n - want) > 1e-6 * want || (want - n) > 1e-6 * want)
      $fatal(1, "tb_protocol: %s (%g s) is not a whole number of %g s steps", what, span, DT_S);
    return n;
  endfunction

  integer n_half, n_period, n_ramp, per_step, fd;
  real t_per;
  real rd [0:MAX_READ-1];   // one step's readings, A
  real level, target;

  // V_clamp's command: a ramp of n_ramp model steps from the present level to target, then held
  task automatic ramp_to(real to);
    integer k;
    real from;
    from = v_clamp;
    for (k = 1; k <= n_ramp; k++) begin
      #(DT_S * 1e9);
      v_clamp = from + (to - from) * k / n_ramp;
    end
  endtask

  // the readings of n whole chopper periods from now, as currents
  task automatic read_periods(integer n, integer first);
    integer m;
    real int0;
    for (m = 0; m < n; m++) begin
      int0 = dut.out_int;
      #(n_period * DT_S * 1e9);
      rd[first + m] = (dut.out_int - int0) / t_per / TZ;
    end
  endtask

  function automatic real mean_of(integer from, integer to);
    integer m;
    real s;
    s = 0.0;
    for (m = from; m < to; m++) s = s + rd[m];
    return s / (to - from);
  endfunction

  task automatic show(string line);
    $display("%s", line);
    if (fd != 0) $fdisplay(fd, "%s", line);
  endtask

  initial begin
    string fname, line;
    integer j, m, n_settle, m_from, m_to, n_fit;
    real i_before, i_ss, dv, s, peak, x, y, sx, sy, sxx, sxy, slope, icpt, tau, amp, r_t, r_a, r_m, c_m;
    real rm_sum, rm_sq, cm_sum, cm_sq, ra_sum, lag;
    fd = 0;
    if ($value$plusargs("out=%s", fname)) begin
      fd = $fopen(fname, "w");
      if (fd == 0) $fatal(1, "tb_protocol: cannot write '%s'", fname);
    end
    wait (dut.ready);
    n_half = steps_of(0.5 / dut.fchop_hz, "half a chopper period");
    n_period = 2 * n_half;
    t_per = n_period * DT_S;
    n_ramp = steps_of(T_RAMP, "the ramp");
    per_step = $rtoi(T_STEP / t_per + 0.5);
    n_settle = $rtoi(T_SETTLE / t_per + 0.5);
    m_from = $rtoi((T_RAMP + FIT_FROM) / t_per + 0.5);
    m_to = $rtoi((T_RAMP + FIT_TO) / t_per + 0.5);
    if (per_step > MAX_READ || $abs(per_step * t_per - T_STEP) > 1e-6 * T_STEP || n_ramp % n_period != 0)
      $fatal(1, "tb_protocol: a step must be a whole number of chopper periods (at most %0d) and so must the ramp",
             MAX_READ);
    lag = 1.0 / (2.0 * PI * dut.hs_f0_hz * dut.hs_q) + 1.0 / (2.0 * PI * dut.cfia_fu_hz);
    fork
      forever begin
        #(n_half * DT_S * 1e9);
        phase_b = ~phase_b;
      end
    join_none
    // the model starts settled at 0.5 V; 1 ms of chopping, then the level before the first step
    #(1e-3 * 1e9);
    read_periods(n_settle, 0);
    i_before = mean_of(0, n_settle);
    show("# clamp-step protocol on the model cell (model/tb_protocol.sv): 10 steps of 80 mV about 0.5 V,");
    show($sformatf("# ramp %.0f us, step %.1f ms; currents from OUT - VMID / 25 MOhm, whole-period averages",
                   T_RAMP * 1e6, T_STEP * 1e3));
    show($sformatf("# settled current at 0.50 V before the first step: %.4f nA; the chain's delay d = %.2f us",
                   i_before * 1e9, lag * 1e6));
    show("# step  V_clamp (V)   peak (nA)  settled (nA)  tau (us)  R_pip (MOhm)  R_m (MOhm)  C_m (pF)");
    rm_sum = 0.0; rm_sq = 0.0; cm_sum = 0.0; cm_sq = 0.0; ra_sum = 0.0;
    level = V_HOLD;
    for (j = 0; j < STEPS; j++) begin
      // 0.5 -> 0.58 -> 0.5 -> 0.42 -> 0.5 ...
      case (j % 4)
        0: target = V_HOLD + DV;
        1: target = V_HOLD;
        2: target = V_HOLD - DV;
        3: target = V_HOLD;
      endcase
      dv = target - level;
      fork
        ramp_to(target);
        read_periods(per_step, 0);
      join
      i_ss = mean_of(per_step - n_settle, per_step);
      // the peak in the step's direction
      s = dv > 0 ? 1.0 : -1.0;
      peak = 0.0;
      for (m = 0; m < per_step; m++) if (s * (rd[m] - i_before) > peak) peak = s * (rd[m] - i_before);
      // ln|I - I_ss| against time from the ramp's end, least squares
      sx = 0.0; sy = 0.0; sxx = 0.0; sxy = 0.0;
      n_fit = m_to - m_from;
      for (m = m_from; m < m_to; m++) begin
        if (s * (rd[m] - i_ss) <= 0.0)
          $fatal(1, "tb_protocol: step %0d, reading %0d is not above the settled current: no fit", j + 1, m);
        x = (m + 0.5) * t_per - T_RAMP;
        y = $ln(s * (rd[m] - i_ss));
        sx = sx + x; sy = sy + y; sxx = sxx + x * x; sxy = sxy + x * y;
      end
      slope = (n_fit * sxy - sx * sy) / (n_fit * sxx - sx * sx);
      icpt = (sy - slope * sx) / n_fit;
      if (!(slope < 0.0)) $fatal(1, "tb_protocol: step %0d: the transient does not decay", j + 1);
      tau = -1.0 / slope;
      amp = $exp(icpt - lag / tau);
      r_t = $abs(dv) / (s * (i_ss - i_before));
      r_a = 1.0 / (amp / ($abs(dv) * (tau / T_RAMP) * (1.0 - $exp(-T_RAMP / tau))) + 1.0 / r_t);
      r_m = r_t - r_a;
      c_m = tau * r_t / (r_a * r_m);
      show($sformatf("  %2d    %.2f -> %.2f  %9.3f  %12.4f  %8.1f  %12.4f  %10.4f  %8.3f", j + 1, level, target,
                     s * peak * 1e9, i_ss * 1e9, tau * 1e6, r_a / 1e6, r_m / 1e6, c_m * 1e12));
      rm_sum = rm_sum + r_m; rm_sq = rm_sq + r_m * r_m;
      cm_sum = cm_sum + c_m; cm_sq = cm_sq + c_m * c_m;
      ra_sum = ra_sum + r_a;
      level = target;
      i_before = i_ss;
    end
    rm_sum = rm_sum / STEPS;
    cm_sum = cm_sum / STEPS;
    show($sformatf("protocol_rm_mohm = %.4f", rm_sum / 1e6));
    show($sformatf("protocol_rm_err_pct = %.3f", 100.0 * (rm_sum / 15e6 - 1.0)));
    show($sformatf("protocol_rm_sd_mohm = %.4f", $sqrt($abs(rm_sq / STEPS - rm_sum * rm_sum)) / 1e6));
    show($sformatf("protocol_cm_pf = %.3f", cm_sum * 1e12));
    show($sformatf("protocol_cm_err_pct = %.3f", 100.0 * (cm_sum / 150e-12 - 1.0)));
    show($sformatf("protocol_cm_sd_pf = %.3f", $sqrt($abs(cm_sq / STEPS - cm_sum * cm_sum)) * 1e12));
    show($sformatf("protocol_rpip_mohm = %.4f", ra_sum / STEPS / 1e6));
    if (fd != 0) $fclose(fd);
    $finish;
  end
endmodule
