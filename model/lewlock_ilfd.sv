// lewlock_ilfd: timed real-number model of the analog part of lewlock-divider (core, tank,
// injection, tail, buffer), driven by the control logic's outputs (rtl/lewlock_ctrl.sv).
// Icarus Verilog 13, -g2012. Not for synthesis.
//
// Parameters: model/lewlock_params.svh (localparams), written by benches/model.py from runs of
// the transistors at one corner (its first lines name the run). Included from the include path,
// so a bench can put its own copy first (iverilog -I DIR).
//
// Equations, integrated with a fixed step DT = 1 ps (the timescale's unit):
//
//   on      = ENA & !ENB (ENA = 0 or ENB = 1: off; outputs 0, amplitude and phase reset)
//   code    = SW0 + SW1 + SW2, valid when SW is a thermometer pattern (SW[k+1] -> SW[k],
//             as rtl/lewlock_ctrl.sv sets SW[k] = EN & (CODE > k)) and SWB[k] = !SW[k].
//             A pattern that stays invalid (or an unknown ENA/ENB, SW or SWB bit, or a NaN or
//             negative f_inj_hz, or a NaN a_inj_v) for longer than T_GLITCH while on is reported
//             by $error; the outputs go to 'x (v_outp = v_outn = 0, locked = 0) and the
//             amplitude restarts from the seed when the inputs are valid again.
//             T_GLITCH absorbs the skew between the logic's outputs; the tank never sees it.
//   f0      = F0_CK_HZ of the code: the free-running output frequency
//   a(t)    tank amplitude (V, peak differential across TP-TN): A_SEED at t_on = 0 (ENA rising),
//           held until the bias delay T_BIAS, then
//             da/dt = (a / TAU) (1 - (a / A_TANK)^2)
//           exponential growth with time constant TAU from the seed, settling at A_TANK.
//   H(a_inj) = H0 + H1 a_inj       locking half-width, fraction of the input frequency, a line
//             in the injection amplitude a_inj (V, peak open-circuit differential), fitted at
//             -13 and -7 dBm; clamped at 0, and 0 with no injection (a_inj <= 0)
//   psi     phase of the output against half the input (rad); the divider locks with psi mod pi,
//           so Adler's equation is written in theta = 2 psi (the phase that lockfit and the lock
//           bench's fits use):
//             d(theta)/dt = 2 * 2 pi [ (f_inj/2 - f0) - (f_inj/2) H sin(theta) ]
//           i.e. d(psi)/dt = 2 pi (f_inj/2 - f0) - 2 pi (f_inj/2) H sin(2 psi). Locked:
//             sin(theta) = (1 - 2 f0 / f_inj) / H,  so f_inj in [2 f0 / (1 + H), 2 f0 / (1 - H)]
//           (2 f0 (1 +- H) to first order in H). The phase runs from ENA rising, from theta = 0.
//   phase of half the input: phi_h = pi * integral(f_inj dt); output phase phi = phi_h - psi.
//   output  differential amplitude amp = AMP_VPP a / A_TANK (V peak-to-peak; the buffer's
//           swing at A_TANK), each side a raised cosine from 0 V:
//             v_outp = (amp/4) (1 + cos phi),  v_outn = (amp/4) (1 - cos phi)
//           OUTP = v_outp > v_outn, OUTN = !OUTP.
//   locked  = |d(theta)/dt| < LOCK_TOL and amp >= AMP_FLOOR_VPP. LOCK_TOL is the lock
//           measurement's drift limit (benches/lockfit.py: 2 deg of output phase over 32 output
//           cycles, i.e. 4 deg of theta over 64 / f_inj) at the injection frequency; AMP_FLOOR_VPP
//           its amplitude floor, 0.30 V peak-to-peak.
//
// BOOST is an input for the pin list only: the wake boost acts inside the fitted T_BIAS and TAU.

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
  localparam real DT            = 1.0e-12;       // integration step (s): one timescale unit
  localparam real T_GLITCH      = 300.0e-12;     // invalid control pattern tolerated this long (s)
  localparam real AMP_FLOOR_VPP = 0.30;          // lockfit's amplitude floor (V peak-to-peak)
  localparam real DRIFT_RAD     = 2.0 * 2.0 * PI / 180.0;   // 2 deg of psi = 4 deg of theta
  localparam int  DRIFT_CYCLES  = 32;            // over 32 output cycles

  real theta;        // 2 psi, kept in [0, 4 pi) so that the output phase stays continuous
  real phi_h;        // phase of half the input, in [0, 2 pi)
  real a;            // tank amplitude (V peak)
  real t_on;         // time since ENA rose (s)
  real t_bad;        // time the control pattern has been invalid (s)
  real dtheta;       // d(theta)/dt (rad/s)
  real phi;          // output phase (rad)
  real amp;          // output amplitude (V peak-to-peak, differential)
  real f0;           // free-running output frequency of the code (Hz)
  real h;            // H(a_inj)
  real tol;          // LOCK_TOL at this injection frequency (rad/s)
  real dphi_h;       // pi f_inj DT: the step of phi_h
  int  code;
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

  initial begin
    theta = 0.0; phi_h = 0.0; a = A_SEED; t_on = 0.0; t_bad = 0.0; dtheta = 0.0;
    code = 0; f0 = F0_C0_HZ; h = 0.0; tol = 0.0; dphi_h = 0.0;
    off = 1'b1; ctrl_ok = 1'b0; inj_ok = 1'b1; was_on = 1'b0; in_error = 1'b0;
    v_outp = 0.0; v_outn = 0.0; OUTP = 1'b0; OUTN = 1'b0; locked = 1'b0;
  end

  // ---- control decode, on each change of the control inputs --------------------------------
  //   code = SW0 + SW1 + SW2,  f0 = F0_CK_HZ of that code
  task automatic decode_control;
    off = (ENA === 1'b0) || (ENB === 1'b1);
    ctrl_ok = (ENA === 1'b1) && (ENB === 1'b0) && pattern_ok(SW0, SW1, SW2, SWB0, SWB1, SWB2);
    if (ctrl_ok) begin
      code = SW0 + SW1 + SW2;
      case (code)
        0: f0 = F0_C0_HZ;
        1: f0 = F0_C1_HZ;
        2: f0 = F0_C2_HZ;
        default: f0 = F0_C3_HZ;
      endcase
    end
  endtask
  always @(ENA, ENB, SW0, SW1, SW2, SWB0, SWB1, SWB2) decode_control();

  // ---- injection: H = H0 + H1 a_inj (at least 0; none without injection), the lock tolerance
  // and the step of the half-input phase, on each change of the injection inputs ------------
  task automatic decode_injection;
    inj_ok = (f_inj_hz >= 0.0) && (a_inj_v == a_inj_v);     // false for NaN
    h = (a_inj_v > 0.0) ? H0 + H1_PER_V * a_inj_v : 0.0;
    if (h < 0.0) h = 0.0;
    tol = (f_inj_hz > 0.0) ? DRIFT_RAD * f_inj_hz / (2.0 * DRIFT_CYCLES) : 0.0;
    dphi_h = inj_ok ? PI * f_inj_hz * DT : 0.0;
  endtask
  always @(a_inj_v, f_inj_hz) decode_injection();
  // inputs that hold their first value from time 0 raise no event: decode them once
  initial #0 begin decode_control(); decode_injection(); end

  // ---- one integration step every DT ------------------------------------------------------
  always #1 begin : step
    if (off) begin
      // power-down: outputs low, amplitude and phase reset
      if (was_on || in_error || t_bad > 0.0) begin
        theta = 0.0; phi_h = 0.0; a = A_SEED; t_on = 0.0; t_bad = 0.0; dtheta = 0.0;
        was_on = 1'b0; in_error = 1'b0;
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
        theta = 0.0; phi_h = 0.0; a = A_SEED; t_on = 0.0;   // ENA rising
        was_on = 1'b1;
      end
      if (in_error) begin
        in_error = 1'b0;
        a = A_SEED;                     // the amplitude restarts; the bias stayed on
        t_on = T_BIAS;
      end

      // amplitude: held at the seed for T_BIAS, then da/dt = (a / TAU) (1 - (a / A_TANK)^2)
      if (t_on <= T_BIAS) t_on += DT;
      else a += DT * (a / TAU) * (1.0 - (a / A_TANK) * (a / A_TANK));

      // Adler: d(theta)/dt = 2 * 2 pi [ (f_inj/2 - f0) - (f_inj/2) H sin(theta) ]
      dtheta = 4.0 * PI * ((0.5 * f_inj_hz - f0) - 0.5 * f_inj_hz * h * $sin(theta));
      theta += dtheta * DT;
      if (theta >= 4.0 * PI) theta -= 4.0 * PI;
      else if (theta < 0.0) theta += 4.0 * PI;

      // output phase phi = phi_h - theta / 2, phi_h = pi integral(f_inj dt)
      phi_h += dphi_h;
      if (phi_h >= 2.0 * PI) phi_h -= 2.0 * PI;
      else if (phi_h < 0.0) phi_h += 2.0 * PI;
      phi = phi_h - 0.5 * theta;

      // outputs: amp = AMP_VPP a / A_TANK, raised cosines from 0 V
      amp = AMP_VPP * a / A_TANK;
      v_outp = 0.25 * amp * (1.0 + $cos(phi));
      v_outn = 0.5 * amp - v_outp;

      // locked: the lock measurement's drift limit at this injection frequency, and its floor
      lk = (dtheta < tol) && (dtheta > -tol) && (amp >= AMP_FLOOR_VPP);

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
