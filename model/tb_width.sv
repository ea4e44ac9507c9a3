// tb_width: the model's own locking range at one injection amplitude, found by running the
// model (model/lewlock_ilfd.sv) and bisecting the injection frequency. Icarus 13, -g2012.
//
//   vvp tb_width.vvp +code=1 +a_inj_v=0.283 [+t_trial_ns=100 +hold_ns=30 +rel_tol=1e-4]
//
// Each trial: ENA low for 1 ns (the model resets), the injection frequency set, ENA high for
// t_trial_ns; the trial is locked when the model's `locked` output stays 1 through the last
// hold_ns. The centre 2 F0 of the code must lock (otherwise the width is 0); each edge is
// bracketed between a locked frequency and one that is not (starting at 2 F0 (1 +- 0.5),
// widened if that still locks) and bisected until the bracket is below rel_tol of the
// frequency; the edge is the bracket's mid-point.
// Prints "name = number": model_f_low_ghz, model_f_high_ghz, width_model_mhz, model_trials.
// A run that cannot find a bracket ends with $fatal (non-zero exit).

`timescale 1ps/1fs

module tb_width;
  logic ENA = 1'b0, ENB = 1'b1, BOOST = 1'b0;
  logic SW0 = 1'b0, SW1 = 1'b0, SW2 = 1'b0, SWB0 = 1'b0, SWB1 = 1'b0, SWB2 = 1'b0;
  real  f_inj_hz = 0.0, a_inj_v = 0.0;
  real  v_outp, v_outn;
  logic OUTP, OUTN, locked;

  lewlock_ilfd dut (.*);

`include "lewlock_params.svh"

  int  code = 1;
  real a_arg = 0.283, t_trial_ns = 100.0, hold_ns = 30.0, rel_tol = 1.0e-4;
  int  trials = 0;
  bit  judging = 1'b0, held = 1'b0;

  // the trial fails as soon as `locked` falls while it is judged
  always @(locked) if (judging && locked !== 1'b1) held = 1'b0;

  task automatic trial(input real f, output bit lk);
    ENA = 1'b0; ENB = 1'b1; f_inj_hz = f;
    #1000;
    ENA = 1'b1; ENB = 1'b0;
    #((t_trial_ns - hold_ns) * 1000.0);
    held = (locked === 1'b1); judging = 1'b1;
    #(hold_ns * 1000.0);
    judging = 1'b0;
    lk = held;
    trials++;
  endtask

  // edge between f_in (locked) and f_out (not locked)
  task automatic bisect(input real f_in, input real f_out, output real f_edge);
    bit lk;
    while ((f_out > f_in ? f_out - f_in : f_in - f_out) > rel_tol * f_in) begin
      trial(0.5 * (f_in + f_out), lk);
      if (lk) f_in = 0.5 * (f_in + f_out);
      else f_out = 0.5 * (f_in + f_out);
    end
    f_edge = 0.5 * (f_in + f_out);
  endtask

  initial begin
    real fc, f_lo, f_hi, f_out;
    bit lk;
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("a_inj_v=%f", a_arg));
    void'($value$plusargs("t_trial_ns=%f", t_trial_ns));
    void'($value$plusargs("hold_ns=%f", hold_ns));
    void'($value$plusargs("rel_tol=%f", rel_tol));
    if (code < 0 || code > 3) $fatal(1, "tb_width: code %0d is not 0..3", code);
    {SW2, SW1, SW0} = (code == 0) ? 3'b000 : (code == 1) ? 3'b001 : (code == 2) ? 3'b011 : 3'b111;
    {SWB2, SWB1, SWB0} = ~{SW2, SW1, SW0};
    a_inj_v = a_arg;
    fc = 2.0 * ((code == 0) ? F0_C0_HZ : (code == 1) ? F0_C1_HZ : (code == 2) ? F0_C2_HZ : F0_C3_HZ);

    trial(fc, lk);
    if (!lk) begin
      $display("tb_width: the centre 2 f0 = %.6f GHz does not lock (H = 0?)", fc * 1e-9);
      f_lo = fc; f_hi = fc;
    end else begin
      f_out = 1.5 * fc;
      trial(f_out, lk);
      while (lk) begin
        if (f_out > 4.0 * fc) $fatal(1, "tb_width: no unlocked frequency above the centre");
        f_out = f_out * 1.5;
        trial(f_out, lk);
      end
      bisect(fc, f_out, f_hi);
      f_out = 0.5 * fc;
      trial(f_out, lk);
      while (lk) begin
        if (f_out < 0.25 * fc) $fatal(1, "tb_width: no unlocked frequency below the centre");
        f_out = f_out / 1.5;
        trial(f_out, lk);
      end
      bisect(fc, f_out, f_lo);
    end
    $display("code = %0d", code);
    $display("a_inj_v = %.6f", a_inj_v);
    $display("model_f_low_ghz = %.6f", f_lo * 1e-9);
    $display("model_f_high_ghz = %.6f", f_hi * 1e-9);
    $display("width_model_mhz = %.4f", (f_hi - f_lo) * 1e-6);
    $display("model_trials = %0d", trials);
    $finish;
  end
endmodule
