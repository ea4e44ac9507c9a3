// lewlock_ilfd: timed real-number model of the analog part of lewlock-divider (core, tank,
// injection, tail, buffer), driven by the control logic's outputs (rtl/lewlock_ctrl.sv).
// Icarus Verilog 13, -g2012. Not for synthesis.
//
// An amplitude-and-phase (envelope) model from the circuit's own admittances. Parameters:
// model/lewlock_params.svh (scalars) and model/lewlock_tables.svh (the admittance tables),
// both written by benches/model.py from block runs of the circuit at one corner (their first
// lines name the run), found on the include path, so a bench can put its own copies first.
//
// The tank voltage across TP-TN is v = a cos(w t - theta / 2), w = pi f_inj (the frame: half
// the input frequency), a the amplitude (V peak differential), theta twice the tank's phase lag
// against half the input (the phase that lockfit and the lock bench's fits use, mod 360).
// Its complex envelope V = a e^{-j theta / 2} obeys, for a tank of admittance Y(w) whose
// phase slope is dB/dw = 2 C_s at TP-TN (the slowly varying envelope: Y(jw + d/dt) V =
// Y(jw) V + 2 C_s dV/dt),
//     2 C_s dV/dt = -Y V,   Y = Y_T(w) + Y_N(a) + Dy0(a, A) + y1(a, A) e^{j theta},
// whose real and imaginary parts are the two equations integrated here:
//     2 C_s da/dt     = -a [ G_T(w) + G_N(a) + Re Dy0(a, A) + Re(y1(a, A) e^{j theta}) ]
//     C_s d(theta)/dt =      B_T(w) + B_N(a) + Im Dy0(a, A) + Im(y1(a, A) e^{j theta})
//   Y_T = G_T + j B_T  the tank across TP-TN against frequency, per code, with every device at
//                      its DC point (an AC run of the whole divider; C_s(w) = (1/2) dB_T/dw
//                      from the same table);
//   Y_N = G_N + j B_N  the core's large-signal admittance against amplitude: its departure from
//                      rest (0 at a = 0, where Y_T already holds the core's small-signal part;
//                      G_N > 0 is the cross pairs' compression);
//   Dy0, y1            the injection pairs, whose conductance the input modulates at f_inj:
//                      g(t) = g0 + g1 cos(2 w t + ...). At the tank's frequency they add
//                      Dy0 V + y1 e^{j psi_inj} V*, i.e. Dy0 + y1 e^{j theta} in Y: Dy0 the
//                      change of their mean admittance (g0's change) with the input level A,
//                      |y1| = g1 / 2.
// Linearised (B_T(w) = 2 C_s (w - w0') near the free-running w0 = w0' - B_N / (2 C_s), y1 a
// constant |y1| e^{j beta}, the amplitude held), the phase equation is Adler's law
//     d(theta)/dt = 2 (w - w0) + (g1 / (2 C_s)) sin(theta + beta),
// locked where |w - w0| <= g1 / (4 C_s): the half-width, a fraction of the frequency at the
// output and so at the input, H = g1 / (4 w C_s). The amplitude equation then holds a at the
// balance of G_N against G_T, g0 and the in-phase part of the pumping: this divider's range is
// set there too (the tank collapses at the lower edge), which Adler's sine alone cannot show.
// Wake-up is the same amplitude equation from the seed: at small a, da/dt = a (-G_T - Re Dy0 -
// |y1| cos(theta + beta)) / (2 C_s), the core's negative conductance against the tank's and the
// pairs' loss, helped or hindered by the pumping.
//
// Tables (lewlock_tables.svh; linear interpolation, clamped at the ends):
//   Y_T, C_s  per code on NF_T frequencies from F_T0_HZ in steps of DF_T_HZ (output frequency);
//   Y_N       on NA amplitudes 0, DA_V, ... (NA - 1) DA_V, measured on code CODE_BLK and used
//             for every code;
//   Dy0, y1   on the same amplitudes at NL input levels A_INJ_0..2_V (peak open-circuit
//             differential); linear in A between 0 (none) and the first level and between
//             levels, extended linearly above the last.
// The frame frequency w is pi f_inj while the injection is on (f_inj > 0, a_inj > 0); without
// injection it is the code's free-running 2 pi F0_CK_HZ (where Y = 0 with no injection, as the
// bench solves it from the same tables), so that theta stays still while the tank runs free.
// Y_T(w), C_s(w) and the level's rows are looked up when the code or the injection changes; the
// envelope is stepped every N_ENV steps (DT_ENV = 4 ps: the envelope's fastest rate, about
// 5e9 / s, moves a and theta by 2 % a step), the output every step.
//
//   on      = ENA & !ENB (ENA = 0 or ENB = 1: off; outputs 0, amplitude and phase reset)
//   code    = SW0 + SW1 + SW2, valid when SW is a thermometer pattern (SW[k+1] -> SW[k],
//             as rtl/lewlock_ctrl.sv sets SW[k] = EN & (CODE > k)) and SWB[k] = !SW[k].
//             A pattern that stays invalid (or an unknown ENA/ENB, SW or SWB bit, or a NaN or
//             negative f_inj_hz, or a NaN a_inj_v) for longer than T_GLITCH while on is reported
//             by $error; the outputs go to 'x (v_outp = v_outn = 0, locked = 0) and the
//             amplitude restarts from the seed when the inputs are valid again.
//             T_GLITCH absorbs the skew between the logic's outputs; the tank never sees it.
//   wake    a = A_SEED at ENA rising (the tank's noise), held for the bias delay T_BIAS (the
//           tail and the injection bias coming up), then the equations above; theta from 0.
//   output  phase phi = phi_h - theta / 2, phi_h = integral of w dt; differential amplitude
//           amp = AMP_VPP min(1, a / A_FREE) (V peak-to-peak: the buffer's full swing at the
//           kept code's free-running amplitude A_FREE and above, proportional below), each
//           side a raised cosine from 0 V:
//             v_outp = (amp/4) (1 + cos phi),  v_outn = (amp/4) (1 - cos phi)
//           OUTP = v_outp > v_outn, OUTN = !OUTP.
//   locked  = injection on, |d(theta)/dt| < LOCK_TOL and amp >= AMP_FLOOR_VPP. LOCK_TOL is the
//           lock measurement's drift limit (benches/lockfit.py: 2 deg of output phase over 32
//           output cycles, i.e. 4 deg of theta over 64 / f_inj) at the injection frequency;
//           AMP_FLOOR_VPP its amplitude floor, 0.30 V peak-to-peak.
//
// BOOST is an input for the pin list only: the wake boost acts inside the measured T_BIAS.

`timescale 1ps/1fs

// synthesis translate_off
module lewlock_ilfd (
    input  logic ENA, ENB, BOOST,          // from lewlock_ctrl
    input  logic SW0, SW1, SW2,            // thermometer code from lewlock_ctrl
    input  logic SWB0, SWB1, SWB2,
    input  real  f_inj_hz,                 // injection frequency at INJP/INJN (Hz)
    input  real  a_inj_v,                  // injection amplitude, peak open-circuit differential (V)
    output real  v_outp, v_outn,           // output voltages (V)
    output logic OUTP, OUTN,               // digital view of the outputs
    output logic locked                    // 1 while |d(theta)/dt| is below LOCK_TOL
);

`include "lewlock_params.svh"

  localparam real PI            = 3.14159265358979323846;
  localparam real DT            = 1.0e-12;       // output step (s): one timescale unit
  localparam int  N_ENV         = 4;             // envelope step: every N_ENV output steps
  localparam real DT_ENV        = N_ENV * DT;
  localparam real T_GLITCH      = 300.0e-12;     // invalid control pattern tolerated this long (s)
  localparam real AMP_FLOOR_VPP = 0.30;          // lockfit's amplitude floor (V peak-to-peak)
  localparam real DRIFT_RAD     = 2.0 * 2.0 * PI / 180.0;   // 2 deg of psi = 4 deg of theta
  localparam int  DRIFT_CYCLES  = 32;            // over 32 output cycles

  // the admittance tables (S, F), filled by lewlock_tables.svh
  real gt_tab [0:4*NF_T-1];          // G_T, code c at index c * NF_T + k
  real bt_tab [0:4*NF_T-1];          // B_T
  real cs_tab [0:4*NF_T-1];          // C_s
  real gn_tab [0:NA-1];              // G_N(a), a = k DA_V
  real bn_tab [0:NA-1];              // B_N(a)
  real d0g_tab [0:NL*NA-1];          // Re Dy0, level l at index l * NA + k
  real d0b_tab [0:NL*NA-1];          // Im Dy0
  real y1g_tab [0:NL*NA-1];          // Re y1
  real y1b_tab [0:NL*NA-1];          // Im y1
  initial begin
`include "lewlock_tables.svh"
  end

  // the present level's injection rows (interpolated in A when the injection changes)
  real d0g [0:NA-1];
  real d0b [0:NA-1];
  real y1g [0:NA-1];
  real y1b [0:NA-1];

  real theta;        // twice the tank's phase lag against half the input, in [0, 4 pi)
  real phi_h;        // phase of the frame (half the input), in [0, 2 pi)
  real a;            // tank amplitude (V peak)
  real t_on;         // time since ENA rose (s)
  real t_bad;        // time the control pattern has been invalid (s)
  real dtheta;       // d(theta)/dt (rad/s)
  real phi;          // output phase (rad)
  real amp;          // output amplitude (V peak-to-peak, differential)
  real w;            // frame frequency (rad/s)
  real g_t, b_t, c_s;  // Y_T and C_s at the frame frequency
  real tol;          // LOCK_TOL at this injection frequency (rad/s)
  real dphi_h;       // w DT: the step of phi_h
  int  code;
  int  n_env;        // output steps since the last envelope step
  bit  inj_on;       // f_inj_hz > 0 and a_inj_v > 0
  bit  off;          // ENA = 0 or ENB = 1
  bit  ctrl_ok;      // ENA = 1, ENB = 0 and a valid pattern
  bit  inj_ok;       // f_inj_hz >= 0 and a_inj_v a number (not NaN)
  bit  was_on;       // on at the previous step
  bit  in_error;     // an invalid pattern has been reported and not yet cleared
  bit  lk;           // the lock condition at this step

  // thermometer check: SW[k+1] -> SW[k], SWB[k] = !SW[k], every bit known
  function automatic bit pattern_ok(input logic s0, s1, s2, b0, b1, b2);
    logic [5:0] bits;
    bits = {s0, s1, s2, b0, b1, b2};
    if ($isunknown(bits)) return 1'b0;
    if ((s1 && !s0) || (s2 && !s1)) return 1'b0;
    return (b0 == !s0) && (b1 == !s1) && (b2 == !s2);
  endfunction

  function automatic real f0_of(input int c);
    case (c)
      0: return F0_C0_HZ;
      1: return F0_C1_HZ;
      2: return F0_C2_HZ;
      default: return F0_C3_HZ;
    endcase
  endfunction

  initial begin
    theta = 0.0; phi_h = 0.0; a = A_SEED; t_on = 0.0; t_bad = 0.0; dtheta = 0.0; n_env = 0;
    code = 0; w = 2.0 * PI * F0_C0_HZ; g_t = 0.0; b_t = 0.0; c_s = 1.0e-12; tol = 0.0;
    dphi_h = 0.0; inj_on = 1'b0;
    off = 1'b1; ctrl_ok = 1'b0; inj_ok = 1'b1; was_on = 1'b0; in_error = 1'b0;
    v_outp = 0.0; v_outn = 0.0; OUTP = 1'b0; OUTN = 1'b0; locked = 1'b0;
  end

  // ---- the frame: w, and Y_T(w), C_s(w) of the code -----------------------------------------
  task automatic set_frame;
    real x, u;
    int  k, i;
    w = inj_on ? PI * f_inj_hz : 2.0 * PI * f0_of(code);
    dphi_h = w * DT;
    x = (w / (2.0 * PI) - F_T0_HZ) / DF_T_HZ;
    if (x < 0.0) x = 0.0;
    if (x > NF_T - 1) x = NF_T - 1;
    k = $rtoi(x);
    if (k > NF_T - 2) k = NF_T - 2;
    u = x - k;
    i = code * NF_T + k;
    g_t = gt_tab[i] + u * (gt_tab[i + 1] - gt_tab[i]);
    b_t = bt_tab[i] + u * (bt_tab[i + 1] - bt_tab[i]);
    c_s = cs_tab[i] + u * (cs_tab[i + 1] - cs_tab[i]);
  endtask

  // ---- control decode, on each change of the control inputs --------------------------------
  //   code = SW0 + SW1 + SW2
  task automatic decode_control;
    off = (ENA === 1'b0) || (ENB === 1'b1);
    ctrl_ok = (ENA === 1'b1) && (ENB === 1'b0) && pattern_ok(SW0, SW1, SW2, SWB0, SWB1, SWB2);
    if (ctrl_ok) begin
      code = SW0 + SW1 + SW2;
      set_frame();
    end
  endtask
  always @(ENA, ENB, SW0, SW1, SW2, SWB0, SWB1, SWB2) decode_control();

  // ---- injection: the level's rows of Dy0 and y1 (linear in A), the lock tolerance and the
  // frame, on each change of the injection inputs -------------------------------------------
  task automatic decode_injection;
    real a_l [0:NL];
    real u;
    int  l, k;
    inj_ok = (f_inj_hz >= 0.0) && (a_inj_v == a_inj_v);     // false for NaN
    inj_on = inj_ok && (f_inj_hz > 0.0) && (a_inj_v > 0.0);
    a_l[0] = 0.0; a_l[1] = A_INJ_0_V; a_l[2] = A_INJ_1_V; a_l[3] = A_INJ_2_V;
    // segment l spans levels l - 1 .. l (level 0 is no injection, all rows 0)
    l = 1;
    while (l < NL && a_inj_v > a_l[l]) l++;
    u = inj_on ? (a_inj_v - a_l[l - 1]) / (a_l[l] - a_l[l - 1]) : 0.0;
    for (k = 0; k < NA; k++) begin
      if (!inj_on) begin
        d0g[k] = 0.0; d0b[k] = 0.0; y1g[k] = 0.0; y1b[k] = 0.0;
      end else if (l == 1) begin
        d0g[k] = u * d0g_tab[k]; d0b[k] = u * d0b_tab[k];
        y1g[k] = u * y1g_tab[k]; y1b[k] = u * y1b_tab[k];
      end else begin
        d0g[k] = d0g_tab[(l - 2) * NA + k] + u * (d0g_tab[(l - 1) * NA + k] - d0g_tab[(l - 2) * NA + k]);
        d0b[k] = d0b_tab[(l - 2) * NA + k] + u * (d0b_tab[(l - 1) * NA + k] - d0b_tab[(l - 2) * NA + k]);
        y1g[k] = y1g_tab[(l - 2) * NA + k] + u * (y1g_tab[(l - 1) * NA + k] - y1g_tab[(l - 2) * NA + k]);
        y1b[k] = y1b_tab[(l - 2) * NA + k] + u * (y1b_tab[(l - 1) * NA + k] - y1b_tab[(l - 2) * NA + k]);
      end
    end
    tol = (f_inj_hz > 0.0) ? DRIFT_RAD * f_inj_hz / (2.0 * DRIFT_CYCLES) : 0.0;
    set_frame();
  endtask
  always @(a_inj_v, f_inj_hz) decode_injection();
  // inputs that hold their first value from time 0 raise no event: decode them once
  initial #0 begin decode_control(); decode_injection(); end

  // ---- one envelope step: the two equations, forward Euler over DT_ENV ----------------------
  task automatic envelope_step;
    real x, u, c, s, re, im, gn, bn, g0, b0, p, q;
    int  k;
    x = a / DA_V;
    if (x > NA - 1) x = NA - 1;
    k = $rtoi(x);
    if (k > NA - 2) k = NA - 2;
    u = x - k;
    gn = gn_tab[k] + u * (gn_tab[k + 1] - gn_tab[k]);
    bn = bn_tab[k] + u * (bn_tab[k + 1] - bn_tab[k]);
    g0 = d0g[k] + u * (d0g[k + 1] - d0g[k]);
    b0 = d0b[k] + u * (d0b[k + 1] - d0b[k]);
    p  = y1g[k] + u * (y1g[k + 1] - y1g[k]);
    q  = y1b[k] + u * (y1b[k + 1] - y1b[k]);
    c = $cos(theta);
    s = $sin(theta);
    // Y = Y_T + Y_N + Dy0 + y1 e^{j theta},  y1 e^{j theta} = (p c - q s) + j (p s + q c)
    re = g_t + gn + g0 + p * c - q * s;
    im = b_t + bn + b0 + p * s + q * c;
    a += DT_ENV * (-a * re / (2.0 * c_s));
    dtheta = im / c_s;
    theta += DT_ENV * dtheta;
    if (theta >= 4.0 * PI) theta -= 4.0 * PI;
    else if (theta < 0.0) theta += 4.0 * PI;
  endtask

  // ---- one output step every DT ------------------------------------------------------------
  always #1 begin : step
    if (off) begin
      // power-down: outputs low, amplitude and phase reset
      if (was_on || in_error || t_bad > 0.0) begin
        theta = 0.0; phi_h = 0.0; a = A_SEED; t_on = 0.0; t_bad = 0.0; dtheta = 0.0;
        was_on = 1'b0; in_error = 1'b0; n_env = 0;
        v_outp = 0.0; v_outn = 0.0; OUTP = 1'b0; OUTN = 1'b0; locked = 1'b0;
      end
    end else if (!(ctrl_ok && inj_ok)) begin
      // unknown enable, a control pattern that is not a thermometer code with its complement,
      // or an injection input that is not a number or a negative frequency
      t_bad += DT;
      if (t_bad >= T_GLITCH && !in_error) begin
        $error("lewlock_ilfd: invalid inputs: ENA=%b ENB=%b SW=%b%b%b SWB=%b%b%b (SW2..SW0), f_inj_hz=%g, a_inj_v=%g (t = %.3f ns)",
               ENA, ENB, SW2, SW1, SW0, SWB2, SWB1, SWB0, f_inj_hz, a_inj_v, $realtime / 1000.0);
        in_error = 1'b1;
        a = A_SEED; dtheta = 0.0;
        v_outp = 0.0; v_outn = 0.0; OUTP = 1'bx; OUTN = 1'bx; locked = 1'b0;
      end
      // shorter than T_GLITCH: the model keeps its last state and outputs
    end else begin
      t_bad = 0.0;
      if (!was_on) begin
        theta = 0.0; phi_h = 0.0; a = A_SEED; t_on = 0.0; n_env = 0;   // ENA rising
        was_on = 1'b1;
      end
      if (in_error) begin
        in_error = 1'b0;
        a = A_SEED;                     // the amplitude restarts; the bias stayed on
        t_on = T_BIAS;
      end

      // the envelope: held at the seed for T_BIAS, then a step every N_ENV output steps
      if (t_on <= T_BIAS) t_on += DT;
      else if (++n_env >= N_ENV) begin
        n_env = 0;
        envelope_step();
      end

      // output phase phi = phi_h - theta / 2
      phi_h += dphi_h;
      if (phi_h >= 2.0 * PI) phi_h -= 2.0 * PI;
      phi = phi_h - 0.5 * theta;

      // outputs: amp = AMP_VPP min(1, a / A_FREE), raised cosines from 0 V
      amp = (a < A_FREE) ? AMP_VPP * a / A_FREE : AMP_VPP;
      v_outp = 0.25 * amp * (1.0 + $cos(phi));
      v_outn = 0.5 * amp - v_outp;

      // locked: injection on, the lock measurement's drift limit, and its floor
      lk = inj_on && (dtheta < tol) && (dtheta > -tol) && (amp >= AMP_FLOOR_VPP);

      // the logic outputs, written only when they change (each write costs Icarus time)
      if (OUTP !== (v_outp > v_outn)) begin
        OUTP = v_outp > v_outn;
        OUTN = !OUTP;
      end
      if (locked !== lk) locked = lk;
    end
  end

endmodule
// synthesis translate_on
