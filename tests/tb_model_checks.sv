// tb_model_checks: self-checking Icarus bench of model/lewlock_ilfd.sv alone, with the fixed
// test parameters tests/cases/model_params.svh and model_tables.svh (synthetic Adler tables,
// first on the include path). Run by
// tests/test_model.py. Prints "checks_failed = N" and one line per failed check; the model's
// own $error reports (four are expected: an invalid thermometer pattern, an SWB bit that is
// not the complement, an unknown ENA, a negative injection frequency) are counted by the test
// from the log.

`timescale 1ps/1fs

module tb_model_checks;
  logic ENA = 1'b0, ENB = 1'b1, BOOST = 1'b0;
  logic SW0 = 1'b0, SW1 = 1'b0, SW2 = 1'b0, SWB0 = 1'b0, SWB1 = 1'b0, SWB2 = 1'b0;
  real  f_inj_hz = 0.0, a_inj_v = 0.0;
  real  v_outp, v_outn;
  logic OUTP, OUTN, locked;

  lewlock_ilfd dut (.*);

`include "lewlock_params.svh"

  localparam real A10 = 0.283;
  localparam real H10 = H_LIN_10;      // the tables' half-width at -10 dBm: f_inj = 2 f0 (1 +- H10)

  int failed = 0;
  int n_rise = 0;
  bit counting = 1'b0;
  real vmax, vmin;

  always @(posedge OUTP) if (counting) n_rise++;
  always #1 begin
    if (v_outp - v_outn > vmax) vmax = v_outp - v_outn;
    if (v_outp - v_outn < vmin) vmin = v_outp - v_outn;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failed++;
      $display("FAILED: %s (t = %.3f ns)", what, $realtime / 1000.0);
    end
  endtask

  task automatic set_code(input int c);
    {SW2, SW1, SW0} = (c == 0) ? 3'b000 : (c == 1) ? 3'b001 : (c == 2) ? 3'b011 : 3'b111;
    {SWB2, SWB1, SWB0} = ~{SW2, SW1, SW0};
  endtask

  task automatic power_down;
    ENA = 1'b0; ENB = 1'b1;
    {SW2, SW1, SW0} = 3'b000; {SWB2, SWB1, SWB0} = 3'b000;     // as the logic drives them
  endtask

  task automatic wake(input int c);
    ENA = 1'b1; ENB = 1'b0; set_code(c);
  endtask

  // output frequency over a window: rising edges of OUTP
  task automatic count_edges(input real ns, output real f);
    n_rise = 0; counting = 1'b1;
    #(ns * 1000.0);
    counting = 1'b0;
    f = n_rise / (ns * 1e-9);
  endtask

  function automatic bit near(input real x, input real y, input real rel);
    return (x - y <= rel * (y > 0 ? y : -y)) && (y - x <= rel * (y > 0 ? y : -y));
  endfunction

  initial begin
    real f, fc;
    // 1. power-down: everything low
    #2000;
    check(v_outp == 0.0 && v_outn == 0.0 && OUTP === 1'b0 && OUTN === 1'b0 && locked === 1'b0,
          "outputs low in power-down");

    // 2. wake at the centre of code 1, -10 dBm: seed-level output before T_BIAS, locked with
    //    the full swing 10 ns later
    fc = 2.0 * F0_C1_HZ;
    f_inj_hz = fc; a_inj_v = A10;
    wake(1);
    #(T_BIAS * 1e12 - 100.0);
    check(v_outp + v_outn <= 0.5 * AMP_VPP * A_SEED / A_FREE * 1.001, "seed-level output before T_BIAS");
    check(locked === 1'b0, "not locked before the amplitude rises");
    #10000;
    check(locked === 1'b1, "locked at the centre 10 ns after ENA");
    vmax = -1.0; vmin = 1.0;
    #2000;
    check(near(vmax - vmin, AMP_VPP, 0.01), $sformatf("differential swing %.4f V, AMP_VPP %.4f V", vmax - vmin, AMP_VPP));
    check(OUTN === !OUTP, "OUTN the complement of OUTP");

    // 3. locked inside the range: the output runs at f_inj / 2
    f_inj_hz = 2.0 * F0_C1_HZ / (1.0 - 0.5 * H10);
    #20000;
    check(locked === 1'b1, "locked half-way to the upper edge");
    count_edges(200.0, f);
    check(near(f, 0.5 * f_inj_hz, 0.003), $sformatf("locked output %.6f GHz, f_inj / 2 %.6f GHz", f * 1e-9, 0.5e-9 * f_inj_hz));

    // 4. outside the range: not locked, the output runs off f_inj / 2
    f_inj_hz = 2.0 * F0_C1_HZ / (1.0 - H10) * 1.02;
    #20000;
    vmax = 0.0;
    count_edges(200.0, f);
    check(!near(f, 0.5 * f_inj_hz, 0.003), "not at f_inj / 2 beyond the upper edge");
    check(locked !== 1'b1, "not locked beyond the upper edge");

    // 5. no injection: free-running at f0 of the code, never locked; then code 3
    a_inj_v = 0.0; f_inj_hz = 2.0 * F0_C1_HZ * 1.001;
    #5000;
    count_edges(400.0, f);
    check(near(f, F0_C1_HZ, 0.003), $sformatf("free-running %.6f GHz, F0_C1 %.6f GHz", f * 1e-9, F0_C1_HZ * 1e-9));
    check(locked === 1'b0, "not locked without injection");
    set_code(3);
    #5000;
    count_edges(400.0, f);
    check(near(f, F0_C3_HZ, 0.003), $sformatf("code 3 free-running %.6f GHz, F0_C3 %.6f GHz", f * 1e-9, F0_C3_HZ * 1e-9));

    // 6. a skew shorter than T_GLITCH on the pattern: no error, outputs stay known
    set_code(1); a_inj_v = A10; f_inj_hz = fc;
    #5000;
    SWB0 = SW0;
    #100;
    set_code(1);
    #1000;
    check(!$isunknown({OUTP, OUTN}) && locked === 1'b1, "a 100 ps skew is absorbed");

    // 7. an invalid thermometer pattern (SW1 without SW0): error, outputs 'x and 0
    {SW2, SW1, SW0} = 3'b010; {SWB2, SWB1, SWB0} = 3'b101;
    #1000;
    check(OUTP === 1'bx && OUTN === 1'bx && v_outp == 0.0 && v_outn == 0.0 && locked === 1'b0,
          "invalid thermometer pattern: OUTP, OUTN 'x, v 0, locked 0");
    set_code(1);
    #10000;
    check(!$isunknown({OUTP, OUTN}) && locked === 1'b1, "running and locked again after a valid pattern");

    // 8. SWB not the complement of SW: error, outputs 'x
    SWB1 = 1'b0;
    #1000;
    check(OUTP === 1'bx && locked === 1'b0, "SWB1 not the complement of SW1: OUTP 'x");
    set_code(1);
    #10000;

    // 9. ENB = 1 with ENA = 1: off, outputs low
    ENB = 1'b1;
    #1000;
    check(v_outp == 0.0 && v_outn == 0.0 && OUTP === 1'b0 && OUTN === 1'b0 && locked === 1'b0,
          "ENB = 1: outputs low");

    // 10. ENA unknown: error, outputs 'x
    ENB = 1'b0; ENA = 1'bx;
    #1000;
    check(OUTP === 1'bx && locked === 1'b0, "ENA unknown: OUTP 'x");

    // 11. a negative injection frequency: error, outputs 'x
    ENA = 1'b1;
    #2000;
    f_inj_hz = -1.0;
    #1000;
    check(OUTP === 1'bx && locked === 1'b0, "negative f_inj_hz: OUTP 'x");
    f_inj_hz = fc;

    // 12. power-down again, then a wake that locks
    power_down();
    #1000;
    check(v_outp == 0.0 && v_outn == 0.0 && OUTP === 1'b0 && OUTN === 1'b0 && locked === 1'b0,
          "outputs low in power-down after an error");
    wake(1);
    #15000;
    check(locked === 1'b1, "locked again 15 ns after a second wake");

    $display("checks_failed = %0d", failed);
    $finish;
  end
endmodule
