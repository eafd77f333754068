// clamp_model: real-number model of one patch-clamp channel (the architecture, Model), for Icarus -g2012.
//
// The equations, in continuous time (s the Laplace variable); each section is discretised exactly below.
//
//   Headstage (hs_opamp closed around R_f || C_f, IN held at VCLAMP):
//     e           = R_f A0/(1+A0) I_M / D(s),          D(s) = 1 + s/(Q w0) + s^2/w0^2
//     v_pp        = (1 + s R_f C_f) / D(s) (VCLAMP + hs_vos)
//     V_IN        = v_pp - e/A0                        (the electrode: the loop's finite gain moves it by e/A0)
//     HS - VCLAMP = (v_pp - VCLAMP) + e                (= hs_vos + R_f I_M A0/(1+A0) once settled)
//   D(s) is the closed headstage loop's pole pair, the roots of 1 + T(s) (hs_f0_hz, hs_q). For an op-amp of
//   one pole (A0, unity-gain frequency w_t) with R_f || C_f onto an input capacitance C_in (electrode, the
//   pair's gates, C_f), T/(1+T) = (1 + s R_f C_f)/D(s), 1/(Q w0) = R_f C_f + 1/w_t + R_f C_in/A0 and
//   w0^2 = w_t/(R_f C_in): the loop's zero at 1/(R_f C_f) cancels the feedback network's pole, so HS/I_M is
//   R_f over D(s) alone, while the electrode follows VCLAMP through (1 + s R_f C_f)/D(s). Written as
//   R_f/(1 + s R_f C_f)/D(s), HS/I_M would count C_f's pole twice (26 kHz of bandwidth, not about 43).
//
//   I_M, the current that leaves IN into the electrode, outward positive (the specification, Definitions):
//     I_M = i_src + i_pip + C_e d(VCLAMP + hs_vos)/dt + i_n(t)
//   C_e = 20 pF from IN to the bath (0.5 V); with the model cell (CELL = 1) the pipette current
//     i_pip = (V_IN - v_m)/R_pip,       C_m dv_m/dt = i_pip - (v_m - V_bath)/R_m
//   (R_pip 4 MOhm, C_m 150 pF, R_m 15 MOhm); i_n(t), the input-referred noise current, of one-sided density
//   S(f) = in_white_a2hz + in_flicker_a2 / f.
//
//   CFIA (cfia + outbuf, one loop):
//     x = HS - VCLAMP_S                    (VCLAMP_S = VCLAMP: the bench joins them at its source)
//     y = G x + a2 x^2 + a3 x^3 + V_os,    o = y / (1 + s/(2 pi f_u))
//     OUT - VMID = o + r(t) + d(t) + q(t)
//   G = cfia_g + cfia_g_slope (VCLAMP - cfia_vcl0_v) while the choppers run: the chopped gain follows V_clamp
//   (Gm1 and Gm2 at different common modes, the design review's RL-6), a straight line through the chopped
//   gains at two V_clamp levels (cfia_g at their middle cfia_vcl0_v). Held in one phase (no swap for longer than one chopper period: the test
//   modes, or chopping stopped) G is that phase's gain (cfia_ga in A, cfia_gb in B) and r = d = q = 0.
//   r(t): at each swap A->B, r steps by rip_step_v (by -rip_step_v at B->A) and decays, dr/dt = -r/rip_tau_s:
//   CH2's PMOS channel charge onto OUT (the design notes, instrumentation amplifier, entry 25).
//   d(t): at every swap, either way, d steps by rip_dip_v and decays, dd/dt = -d/rip_dip_tau_s: the part of
//   the swap's transient that both swaps share (at tt a dip of 3.9 mV at the swap, extrapolated from after
//   the dead time, recovering with 13.5 ns). The dead time's own spike (about +16 mV for about 4 ns at tt)
//   is not carried: it and the dip move a reading over whole periods by a few uV at OUT (under 0.2 pA).
//   q(t): the chopped input offset as a square wave at f_chop, +rip_sq_v in phase A, -rip_sq_v in phase B.
//
// Discretisation: a fixed step DT_S. Every input is sampled at the start of a step and held over it (zero-
// order hold); each section advances by its exact solution over the step for that held input:
//   first order,  tau dy/dt = u - y:     y[n+1] = u + a (y[n] - u),          a = exp(-DT/tau)
//   second order, D(s) y = u, z = (y, y'): z[n+1] = z_u + Phi (z[n] - z_u),   z_u = (u, 0), Phi = exp(A DT)
// A section fed by another sees its input held over the step: half a step of delay a section (5 ns at
// 10 ns). Steps fall at (k + 1/2) DT_S, so that a bench that changes an input on whole multiples of DT_S
// never races the model. C_e's charge for a change of VCLAMP flows within one model step.
//
// Noise: i_n is refreshed every NOISE_DT_S (h) and held in between; it is the sum of
//   white: a held normal sequence of variance in_white_a2hz / (2 h) (one-sided density 2 sigma^2 h at low f,
//          and within 0.01 % of it up to 10 kHz);
//   1/f:   13 first-order (Ornstein-Uhlenbeck) sections, corners f_k = 0.1 Hz * 10^(k/2), k = 0..12 (0.1 Hz
//          to 100 kHz, two a decade), each of variance in_flicker_a2 * ln(10^(1/2)). A section alone has the
//          density 2 sigma^2 / (pi f_k (1 + (f/f_k)^2)); with equal variances and corners a ratio r apart
//          the sum is sigma^2 / (f ln r) = in_flicker_a2 / f, within 0.15 dB from 1 Hz to 10 kHz (the sum's
//          own formula). Section k is refreshed every m_k h (m_k a power of two, m_k h <= 1/(8 pi f_k), a
//          quarter of its time constant, or m_k = 1), exactly: n_k <- a_k n_k + sqrt(1 - a_k^2) sigma w,
//          a_k = exp(-2 pi f_k m_k h); each starts from its stationary distribution. tests/test_spectrum.py
//          checks the density of i_n in decade bands from 10 Hz to 100 kHz.
//   w: standard normal draws from $dist_normal on one seed variable (the parameter SEED, or +seed=N).
//   Noise is off with +nonoise, with the parameter NOISE = 0, or when both densities are zero.
//
// Parameters: each variable below has the design's nominal value at tt as its default; +params=FILE sets
// them at time 0 from a text file, one "name value" a line in SI units, '#' starting a comment. An unknown
// name, a name given twice, a garbled line, a value out of its range or an unreadable file stop the run
// with $fatal. ready rises once they are loaded.
//
// For the benches: out_int is the running integral of OUT - VMID (V s, exact for the model's sections), so
// that a reading averaged over whole chopper periods is the difference of two values over their length;
// settle() puts every state at the DC solution for the present inputs (an operating point); i_n is the
// noise current in A.

`timescale 1ns / 1ps

module clamp_model #(
  parameter real    DT_S       = 10e-9,   // fixed time step; the fastest section, f_u near 150 kHz, has tau 1 us
  parameter real    NOISE_DT_S = 0.5e-6,  // noise refresh interval h (a whole number of steps)
  parameter integer CELL       = 0,       // 0: electrode only; 1: the model cell on the electrode ('cell' is a
                                          //   reserved word of Verilog, for configurations)
  parameter integer SEED       = 1,       // the noise's seed; +seed=N overrides it at run time
  parameter integer NOISE      = 1        // 0: no noise whatever the densities (benches that run noise off)
) (
  input  real v_clamp,   // V, VCLAMP (and VCLAMP_S)
  input  real i_src,     // A, current taken from IN by a source, outward positive (leaving IN)
  input  wire phase_b,   // chopper phase from the logic: 0 = A, 1 = B
  output real out,       // V, OUT - VMID
  output real i_m        // A, i_src + i_pip: the membrane current (with the cell, the current in the pipette)
);

  // ---- the electrode and the model cell (the specification's cell model; fixed) ----
  localparam real C_E    = 20e-12;   // electrode to the bath
  localparam real R_PIP  = 4e6;      // pipette
  localparam real C_MEM  = 150e-12;  // membrane
  localparam real R_MEM  = 15e6;     // membrane resistance
  localparam real V_BATH = 0.5;      // the bath's source
  localparam real PI     = 3.141592653589793;
  localparam integer N_FLICKER = 13; // 1/f sections, 0.1 Hz to 100 kHz, two a decade

  // ---- the parameter file's names; defaults are the design's nominal values at tt ----
  // Figures from the CI run of commit 614dcb6 (extracted CFIA, every other block on its schematic) unless a
  // line says otherwise; a corner's values come from its block benches through +params.
  real rf_ohm        = 12.5e6;    // R_f: hsrf bench rf_mohm 12.50 at tt
  real cf_farad      = 0.392e-12; // C_f: hs_rf's MIM, read from the netlist by the model bench
  real hs_a0         = 3.5631e5;  // model bench at tt (hsloop deck: hs_opamp open)
  real hs_f0_hz      = 67.26e3;   // the closed headstage loop's pole pair, fitted to HS/I_M with the 20 pF
  real hs_q          = 0.5322;    //   electrode: model bench at tt
  real hs_vos_v      = 0.0;       // none at nominal (3 sigma -0.79 .. 0.86 mV over 30 mismatch samples)
  real cfia_g        = 2.0000;    // cfia bench gain_chop at tt (V_clamp 0.5 V)
  real cfia_g_slope  = 0.05769;   // /V: the chopped gain's slope over V_clamp, model bench at tt (1.99531 at
                                  //   0.42 V, 2.00454 at 0.58 V, extracted CFIA, 23 December 2026)
  real cfia_vcl0_v   = 0.5;       // V: the V_clamp at which the chopped gain is cfia_g
  real cfia_ga       = 1.9876;    // cfia bench gain_held at tt (phase A held)
  real cfia_gb       = 1.9876;    // phase B held: not measured by the CI run; taken equal to phase A's
  real cfia_a2       = -1.2197e-3; // V/V^2, model bench at tt (the mean of the held phases' cubic fits)
  real cfia_a3       = -7.5655e-4; // V/V^3, the same
  real cfia_vos_v    = -5.8e-6;   // 2 x the cfia bench's res_uv, -2.9 uV at tt (input-referred)
  real cfia_fu_hz    = 153.49e3;  // the closed loop's -3 dB in phase A, model bench at tt
  real fchop_hz      = 100e3;     // CLK_CHOP 200 kHz divided by two
  real rip_step_v    = 58.79e-6;  // OUT's step at A->B at tt, no mismatch, and its recovery: the swaps' odd part,
  real rip_tau_s     = 182.2e-9;  //   model bench at tt (as rip_dip_v)
  real rip_dip_v     = -3.897e-3; // the swaps' common dip at tt, extrapolated to the swap, and its recovery:
  real rip_dip_tau_s = 13.46e-9;  //   model bench (measure/model_bench.py) at tt, extracted CFIA, 22 Dec 2026,
                                  //   from its cfia deck's first waveform (steps of at most 20 ns; now 2 ns)
  real rip_sq_v      = 11.5e-3;   // half the mean peak-to-peak ripple of the 30 offset samples at tt (22.9 mV),
                                  //   all taken as the square wave: an upper estimate for a typical die
  real in_white_a2hz = 1.4908e-27;// the noise row at tt, 3.861 pA over 1 Hz-10 kHz (chopped estimate), as white
  real in_flicker_a2 = 0.0;       // no 1/f current: R_f's noise is white, hs_opamp's 1/f gives a current that
                                  //   rises with f (e_n 2 pi f C_in), the CFIA's 1/f is chopped

  bit ready = 1'b0;               // the parameters are loaded and the coefficients computed

  // ---- coefficients (load_coefficients) ----
  real dt;                        // DT_S
  integer n_chop;                 // one chopper period in steps (rounded)
  real k_e;                       // R_f A0/(1+A0)
  real tau_f;                     // R_f C_f
  real p00, p01, p10, p11;        // Phi of D(s) over one step (the electrode's section and the current's)
  real a_m, w_in, w_bath;         // the membrane node: v_m -> w_in V_IN + w_bath V_bath + a_m (v_m - ...)
  real a_u, c_u;                  // the CFIA's pole: step factor, and tau_u (1 - a_u) for the integral
  real a_r, c_r;                  // the swap step's decay, and rip_tau_s (1 - a_r)
  real a_d, c_d;                  // the common dip's decay, and rip_dip_tau_s (1 - a_d)
  integer noise_every;            // h in steps
  real sig_w, sig_fl;             // white part's standard deviation; a 1/f section's
  real a_fl [0:N_FLICKER-1];      // 1/f section k: step factor over its refresh interval,
  real b_fl [0:N_FLICKER-1];      //   the drive's scale sqrt(1 - a^2) sigma,
  integer m_fl [0:N_FLICKER-1];   //   and that interval in noise refreshes (a power of two)
  bit noise_on, flicker_on;
  integer noise_seed;

  // ---- states ----
  real v_m;              // membrane node (CELL = 1)
  real yv, dyv;          // D(s) driven by VCLAMP + hs_vos: v_pp = yv + R_f C_f dyv
  real ye, dye;          // D(s) driven by R_f A0/(1+A0) I_M: e = ye
  real o;                // CFIA output, before the ripple
  real r;                // what is left of the swap steps
  real dp;               // what is left of the common dips
  real n_fl [0:N_FLICKER-1];
  real fl_sum;           // the 1/f sections' sum
  real i_n;              // the noise current, A
  real u_prev;           // VCLAMP + hs_vos a step before (C_e's charge)
  bit  ph_prev;
  integer since_swap;    // steps since the last swap (stops counting past one chopper period)
  integer tick, refresh;

  // observables for the benches
  real out_int = 0.0;    // integral of OUT - VMID, V s
  real hs_v;             // HS - VCLAMP, V (the CFIA's input x)
  bit  running;          // the choppers run: a swap within the last chopper period

  // ---- the parameter file ----
  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;   // space, tab, line feed, carriage return
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // a whole token of the form [+-]digits[.digits][(e|E)[+-]digits] (or .digits): nothing else passes
  function automatic bit is_number(string s);
    int i, n, digits;
    n = s.len();
    i = 0;
    digits = 0;
    if (i < n && (s[i] == "+" || s[i] == "-")) i++;
    while (i < n && is_digit(s[i])) begin i++; digits++; end
    if (i < n && s[i] == ".") begin
      i++;
      while (i < n && is_digit(s[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      digits = 0;
      while (i < n && is_digit(s[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == n;
  endfunction

  bit [22:0] given = '0;  // names already set by the file, numbered as in set_param

  task automatic set_param(string name, real value, string where);
    int k;
    k = -1;
    if (name == "rf_ohm")                   begin k = 0; rf_ohm = value; end
    else if (name == "cf_farad")            begin k = 1; cf_farad = value; end
    else if (name == "hs_a0")               begin k = 2; hs_a0 = value; end
    else if (name == "hs_f0_hz")            begin k = 3; hs_f0_hz = value; end
    else if (name == "hs_q")                begin k = 4; hs_q = value; end
    else if (name == "hs_vos_v")            begin k = 5; hs_vos_v = value; end
    else if (name == "cfia_g")              begin k = 6; cfia_g = value; end
    else if (name == "cfia_ga")             begin k = 7; cfia_ga = value; end
    else if (name == "cfia_gb")             begin k = 8; cfia_gb = value; end
    else if (name == "cfia_a2")             begin k = 9; cfia_a2 = value; end
    else if (name == "cfia_a3")             begin k = 10; cfia_a3 = value; end
    else if (name == "cfia_vos_v")          begin k = 11; cfia_vos_v = value; end
    else if (name == "cfia_fu_hz")          begin k = 12; cfia_fu_hz = value; end
    else if (name == "fchop_hz")            begin k = 13; fchop_hz = value; end
    else if (name == "rip_step_v")          begin k = 14; rip_step_v = value; end
    else if (name == "rip_tau_s")           begin k = 15; rip_tau_s = value; end
    else if (name == "rip_sq_v")            begin k = 16; rip_sq_v = value; end
    else if (name == "in_white_a2hz")       begin k = 17; in_white_a2hz = value; end
    else if (name == "in_flicker_a2")       begin k = 18; in_flicker_a2 = value; end
    else if (name == "rip_dip_v")           begin k = 19; rip_dip_v = value; end
    else if (name == "rip_dip_tau_s")       begin k = 20; rip_dip_tau_s = value; end
    else if (name == "cfia_g_slope")        begin k = 21; cfia_g_slope = value; end
    else if (name == "cfia_vcl0_v")         begin k = 22; cfia_vcl0_v = value; end
    else $fatal(1, "clamp_model: %s: unknown parameter '%s'", where, name);
    if (given[k]) $fatal(1, "clamp_model: %s: %s is given twice", where, name);
    given[k] = 1'b1;
  endtask

  task automatic load_params(string fname);
    int fd, lineno, k, n, code, n_tok, s0;
    string line, body, name, text, where;
    real value;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "clamp_model: cannot read the parameter file '%s'", fname);
    lineno = 0;
    while (1) begin
      line = "";
      code = $fgets(line, fd);
      if (code == 0) break;
      lineno++;
      where = $sformatf("%s:%0d", fname, lineno);
      // the line without its comment, cut into whitespace-separated tokens
      body = line;
      for (k = 0; k < line.len(); k++)
        if (line[k] == "#") begin body = line.substr(0, k - 1); break; end
      n_tok = 0;
      k = 0;
      n = body.len();
      while (k < n) begin
        while (k < n && is_space(body[k])) k++;
        if (k >= n) break;
        s0 = k;
        while (k < n && !is_space(body[k])) k++;
        if (n_tok == 0) name = body.substr(s0, k - 1);
        if (n_tok == 1) text = body.substr(s0, k - 1);
        n_tok++;
      end
      if (n_tok == 0) continue;
      if (n_tok != 2 || !is_number(text))
        $fatal(1, "clamp_model: %s: not a line 'name value': %s", where, line);
      if ($sscanf(text, "%g", value) != 1)
        $fatal(1, "clamp_model: %s: cannot read the value '%s'", where, text);
      set_param(name, value, where);
    end
    $fclose(fd);
  endtask

  // every parameter within the range its equation needs
  task automatic check_params();
    if (!(rf_ohm > 0))           $fatal(1, "clamp_model: rf_ohm must be positive (%g)", rf_ohm);
    if (!(cf_farad >= 0))        $fatal(1, "clamp_model: cf_farad must not be negative (%g)", cf_farad);
    if (!(hs_a0 > 0))            $fatal(1, "clamp_model: hs_a0 must be positive (%g)", hs_a0);
    if (!(hs_f0_hz > 0))         $fatal(1, "clamp_model: hs_f0_hz must be positive (%g)", hs_f0_hz);
    if (!(hs_q > 0))             $fatal(1, "clamp_model: hs_q must be positive (%g)", hs_q);
    if (!(cfia_fu_hz > 0))       $fatal(1, "clamp_model: cfia_fu_hz must be positive (%g)", cfia_fu_hz);
    if (!(fchop_hz > 0))         $fatal(1, "clamp_model: fchop_hz must be positive (%g)", fchop_hz);
    if (!(rip_tau_s > 0))        $fatal(1, "clamp_model: rip_tau_s must be positive (%g)", rip_tau_s);
    if (!(rip_dip_tau_s > 0))    $fatal(1, "clamp_model: rip_dip_tau_s must be positive (%g)", rip_dip_tau_s);
    if (!(in_white_a2hz >= 0))   $fatal(1, "clamp_model: in_white_a2hz must not be negative (%g)", in_white_a2hz);
    if (!(in_flicker_a2 >= 0))   $fatal(1, "clamp_model: in_flicker_a2 must not be negative (%g)", in_flicker_a2);
    if (!(DT_S > 0))             $fatal(1, "clamp_model: DT_S must be positive (%g)", DT_S);
    if (!(NOISE_DT_S >= DT_S))   $fatal(1, "clamp_model: NOISE_DT_S (%g) is under DT_S (%g)", NOISE_DT_S, DT_S);
  endtask

  // Phi = exp(A h) for z' = A z, z = (y, y'), A = [0 1; -w0^2 -w0/Q]; by Cayley-Hamilton Phi = c0 I + c1 A,
  // with c0, c1 from the poles (a complex pair for Q > 1/2, two real poles under, a double one at 1/2)
  task automatic pole_pair_phi(real f0, real q, real h, output real q00, output real q01, output real q10,
                               output real q11);
    real w0, sg, disc, wd, c0, c1, l1, l2;
    w0 = 2.0 * PI * f0;
    sg = -w0 / (2.0 * q);
    disc = 1.0 / (4.0 * q * q) - 1.0;
    if (disc < -1e-9) begin
      wd = w0 * $sqrt(-disc);
      c1 = $exp(sg * h) * $sin(wd * h) / wd;
      c0 = $exp(sg * h) * ($cos(wd * h) - sg * $sin(wd * h) / wd);
    end else if (disc > 1e-9) begin
      l1 = sg + w0 * $sqrt(disc);
      l2 = sg - w0 * $sqrt(disc);
      c1 = ($exp(l1 * h) - $exp(l2 * h)) / (l1 - l2);
      c0 = (l1 * $exp(l2 * h) - l2 * $exp(l1 * h)) / (l1 - l2);
    end else begin
      c1 = h * $exp(sg * h);
      c0 = (1.0 - sg * h) * $exp(sg * h);
    end
    q00 = c0;
    q01 = c1;
    q10 = -w0 * w0 * c1;
    q11 = c0 - (w0 / q) * c1;
  endtask

  task automatic load_coefficients();
    int k;
    real fk, h, tau_m, tau_u;
    dt = DT_S;
    n_chop = $rtoi(1.0 / (fchop_hz * dt) + 0.5);
    tau_f = rf_ohm * cf_farad;
    k_e = rf_ohm * hs_a0 / (1.0 + hs_a0);
    pole_pair_phi(hs_f0_hz, hs_q, dt, p00, p01, p10, p11);
    // the membrane node sees R_pip || R_m: it relaxes to (V_IN R_m + V_bath R_pip)/(R_pip + R_m)
    tau_m = C_MEM * R_PIP * R_MEM / (R_PIP + R_MEM);
    a_m = $exp(-dt / tau_m);
    w_in = R_MEM / (R_PIP + R_MEM);
    w_bath = R_PIP / (R_PIP + R_MEM);
    tau_u = 1.0 / (2.0 * PI * cfia_fu_hz);
    a_u = $exp(-dt / tau_u);
    c_u = tau_u * (1.0 - a_u);
    a_r = $exp(-dt / rip_tau_s);
    c_r = rip_tau_s * (1.0 - a_r);
    a_d = $exp(-dt / rip_dip_tau_s);
    c_d = rip_dip_tau_s * (1.0 - a_d);
    noise_every = $rtoi(NOISE_DT_S / dt + 0.5);
    h = noise_every * dt;
    sig_w = $sqrt(in_white_a2hz / (2.0 * h));
    sig_fl = $sqrt(in_flicker_a2 * $ln($sqrt(10.0)));
    for (k = 0; k < N_FLICKER; k++) begin
      fk = 0.1 * (10.0 ** (0.5 * k));
      m_fl[k] = 1;
      while (2 * m_fl[k] * h <= 1.0 / (8.0 * PI * fk)) m_fl[k] = 2 * m_fl[k];
      a_fl[k] = $exp(-2.0 * PI * fk * m_fl[k] * h);
      b_fl[k] = sig_fl * $sqrt(1.0 - a_fl[k] * a_fl[k]);
    end
  endtask

  // a new noise value: the white part always, and the 1/f sections that are due, fastest first (a slower
  // section's interval is a multiple of a faster one's, so the first that is not due ends the search).
  // $dist_normal gives integers: each draw has a standard deviation of 2^20 and is scaled by 2^-20.
  localparam real UNIT = 1.0 / 1048576.0;
  integer kn;
  real was;
  task refresh_noise();
    if (flicker_on)
      for (kn = N_FLICKER - 1; kn >= 0; kn--) begin
        if ((refresh % m_fl[kn]) != 0) break;
        was = n_fl[kn];
        n_fl[kn] = a_fl[kn] * was + b_fl[kn] * UNIT * $dist_normal(noise_seed, 0, 1048576);
        fl_sum = fl_sum + (n_fl[kn] - was);
      end
    i_n = sig_w * UNIT * $dist_normal(noise_seed, 0, 1048576) + fl_sum;
    refresh = refresh + 1;
  endtask

  // the chopped gain at a V_clamp: G = cfia_g + cfia_g_slope (V_clamp - cfia_vcl0_v)
  function automatic real g_chop(real vcl);
    return cfia_g + cfia_g_slope * (vcl - cfia_vcl0_v);
  endfunction

  // the DC solution for the present inputs, the choppers as they are (an operating point)
  task automatic settle();
    real u, e, ip, g, r_t;
    u = v_clamp + hs_vos_v;
    yv = u;
    dyv = 0.0;
    // settled: I_M = i_src + i_pip, e = k_e I_M, V_IN = u - e/A0, i_pip = (V_IN - V_bath)/(R_pip + R_m)
    r_t = R_PIP + R_MEM;
    ip = (CELL != 0) ? (u - V_BATH - k_e * i_src / hs_a0) / (r_t + k_e / hs_a0) : 0.0;
    e = k_e * (i_src + ip);
    ye = e;
    dye = 0.0;
    v_m = V_BATH + R_MEM * ip;
    hs_v = hs_vos_v + e;
    g = running ? g_chop(v_clamp) : (ph_prev ? cfia_gb : cfia_ga);
    o = cfia_vos_v + hs_v * (g + hs_v * (cfia_a2 + hs_v * cfia_a3));
    r = 0.0;
    dp = 0.0;
    u_prev = u;
  endtask

  // ---- the step ----
  real u, q_e, v_pp, v_in, im, g, y, sq, dev, drive;
  bit  ph;

  initial begin
    string fname;
    int k;
    if ($value$plusargs("params=%s", fname)) load_params(fname);
    check_params();
    noise_seed = SEED;
    if ($value$plusargs("seed=%d", noise_seed)) ;
    noise_on = (NOISE != 0) && !$test$plusargs("nonoise") && (in_white_a2hz > 0 || in_flicker_a2 > 0);
    load_coefficients();
    flicker_on = noise_on && in_flicker_a2 > 0;
    fl_sum = 0.0;
    for (k = 0; k < N_FLICKER; k++) begin                 // each section from its stationary distribution
      n_fl[k] = flicker_on ? sig_fl * UNIT * $dist_normal(noise_seed, 0, 1048576) : 0.0;
      fl_sum = fl_sum + n_fl[k];
    end
    i_n = 0.0;
    tick = 0;
    refresh = 0;
    if (noise_on) refresh_noise();
    running = 1'b0;
    since_swap = n_chop + 1;
    ready = 1'b1;
    #(0.5 * DT_S * 1e9);
    ph_prev = (phase_b === 1'b1);
    settle();
    forever begin
      // the inputs, held over the step; a swap steps OUT by CH2's charge
      ph = (phase_b === 1'b1);
      if (ph != ph_prev) begin
        r = r + (ph ? rip_step_v : -rip_step_v);
        dp = dp + rip_dip_v;
        since_swap = 0;
      end else if (since_swap <= n_chop) since_swap = since_swap + 1;
      ph_prev = ph;
      running = (since_swap <= n_chop);
      u = v_clamp + hs_vos_v;
      q_e = C_E * (u - u_prev);
      u_prev = u;
      // the headstage: the electrode, the pipette, I_M, HS
      v_pp = yv + tau_f * dyv;
      v_in = v_pp - ye / hs_a0;
      im = (CELL != 0) ? i_src + (v_in - v_m) / R_PIP : i_src;
      i_m = im;
      hs_v = v_pp - v_clamp + ye;
      // the CFIA and OUT
      if (running) begin
        g = g_chop(v_clamp);
        sq = ph ? -rip_sq_v : rip_sq_v;
      end else begin
        g = ph ? cfia_gb : cfia_ga;
        sq = 0.0;
        r = 0.0;
        dp = 0.0;
      end
      y = cfia_vos_v + hs_v * (g + hs_v * (cfia_a2 + hs_v * cfia_a3));
      out = o + r + dp + sq;
      out_int = out_int + (y + sq) * dt + (o - y) * c_u + r * c_r + dp * c_d;
      // every section over the step
      if (CELL != 0) v_m = w_in * v_in + w_bath * V_BATH + a_m * (v_m - w_in * v_in - w_bath * V_BATH);
      dev = yv - u;
      yv = u + p00 * dev + p01 * dyv;
      dyv = p10 * dev + p11 * dyv;
      drive = k_e * (im + q_e / dt + i_n);
      dev = ye - drive;
      ye = drive + p00 * dev + p01 * dye;
      dye = p10 * dev + p11 * dye;
      o = y + a_u * (o - y);
      r = a_r * r;
      dp = a_d * dp;
      if (noise_on) begin
        tick = tick + 1;
        if (tick == noise_every) begin
          tick = 0;
          refresh_noise();
        end
      end
      #(DT_S * 1e9);
    end
  end

endmodule
