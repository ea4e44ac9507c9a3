// tb_logic: self-checking Icarus bench of the control logic (lewlock_ctrl) in front of the
// divider's timed model (lewlock_ilfd). Run by benches/logic.py, once on the RTL and once on the
// synthesised kit-cell netlist at each Liberty corner with its SDF (+sdf=FILE, +timed).
//
// Sections (times from t = 0):
//   reset    EN = 0 from t = 0 with CODE0/CODE1 unknown ('x) and floating ('z) in turn, then
//            known: every output of the logic and of the model is sampled every 50 ps from
//            T_PROP on; each output that turns unknown counts once in reset_unknowns (a real
//            output counts when NaN).
//   free     every code, EN rising with no injection (f_inj = 0): SW/SWB against CODE, the
//            BOOST pulse, and the model's free-running frequency f0(code) from OUTP's edges;
//            f0 must fall with the code (code 0 highest).
//   band     the kept code (2 f0 nearest 4.88 GHz) at 4.76, 4.88 and 5.00 GHz, -10 dBm
//            (283 mV peak open-circuit): `locked` by T_LOCK after EN and held, OUTP at f_inj/2.
//   centre   every code at its own 2 f0: locked, OUTP at f_inj/2.
//   outside  the kept code at 1.3 x 2 f0: `locked` stays 0 and OUTP is not at f_inj/2.
//   change   codes changed while running (kept, 0, 3, 1, 2, kept: every bit flips both ways),
//            the injection moved to the new code's 2 f0 at the same time: SW/SWB follow, no
//            BOOST pulse, ENA stays, the model locks again.
//   toggle   EN falls while locked (outputs low, then a full wake); EN falls 3 ns after it
//            rose (during BOOST and acquisition) and rises again 3 ns later.
// Monitors running all the time, from T_PROP after the last change of EN or CODE:
//   logic    ENA = EN, ENB = !EN, SW[k] = EN & (CODE > k), SWB[k] = EN & !SW[k]; with EN = 0
//            whatever CODE is (unknown included); every output known.
//   low      with EN = 0: BOOST = 0 and the model's outputs low (v_outp = v_outn = 0, OUTP =
//            OUTN = 0, locked = 0).
//   model    with EN = 1 and CODE known: OUTP, OUTN, locked known, v_outp/v_outn not NaN.
//   boost    at most one BOOST pulse for each EN-high interval; in timed runs every pulse at
//            most 6 ns wide, and a wake from a settled EN low (the chain empty) 2 to 6 ns wide.
// A failed check counts once per episode (a monitor's bad state counts when it starts).
// Prints "FAIL ..." lines, then one summary line:
//   tb_logic: label=L checks=N failures=M reset_unknowns=R boost_min_ns=.. boost_max_ns=..
//             kept_code=K f0_c0_ghz=.. f0_c1_ghz=.. f0_c2_ghz=.. f0_c3_ghz=..
`timescale 1ps / 1fs

module tb_logic;

  // ---- timing of the checks (ps) ------------------------------------------------------
  localparam real T_PROP   = 2000.0;   // settle after an input change: one gate at the slow
                                       // corner is 0.1-0.4 ns (buf_8 into 0.1 pF 0.26 ns)
  localparam real T_LOCK   = 20000.0;  // the specification's wake-up: locked 20 ns after EN
  localparam real T_HOLD   = 10000.0;  // lock held and frequency measured over 10 ns after it
  localparam real T_LOW    = 30000.0;  // EN low between runs: the delay chain empties (< 6 ns)
  localparam real T_SAMPLE = 50.0;     // monitor sampling step
  localparam real BOOST_MIN_NS = 2.0, BOOST_MAX_NS = 6.0;
  localparam real A_10DBM  = 0.283;    // -10 dBm from 100 ohm: 283 mV peak open-circuit, diff.
  localparam real F_LO = 4.76e9, F_MID = 4.88e9, F_HI = 5.00e9;
  localparam real F_TOL = 0.002;       // OUTP at f_inj/2 within 0.2 % when locked

  // ---- the circuit ----------------------------------------------------------------------
  logic EN, CODE0, CODE1;
  wire  ENA, ENB, BOOST, SW0, SW1, SW2, SWB0, SWB1, SWB2;
  real  f_inj, a_inj;
  real  v_outp, v_outn;
  wire  OUTP, OUTN, locked;

  lewlock_ctrl u_ctrl (
      .EN(EN), .CODE0(CODE0), .CODE1(CODE1),
      .ENA(ENA), .ENB(ENB), .BOOST(BOOST),
      .SW0(SW0), .SW1(SW1), .SW2(SW2), .SWB0(SWB0), .SWB1(SWB1), .SWB2(SWB2)
  );

  lewlock_ilfd u_ilfd (
      .ENA(ENA), .ENB(ENB), .BOOST(BOOST),
      .SW0(SW0), .SW1(SW1), .SW2(SW2), .SWB0(SWB0), .SWB1(SWB1), .SWB2(SWB2),
      .f_inj_hz(f_inj), .a_inj_v(a_inj),
      .v_outp(v_outp), .v_outn(v_outn), .OUTP(OUTP), .OUTN(OUTN), .locked(locked)
  );

  // ---- bookkeeping ----------------------------------------------------------------------
  int    checks = 0, failures = 0, reset_unknowns = 0, printed = 0;
  bit    timed = 0;
  string label = "rtl";
  real   t_in = 0.0;          // last change of EN, CODE0 or CODE1
  real   t_en_rise = -1.0, t_en_fall = 0.0;
  bit    in_reset = 1;        // reset section running
  real   f0[4];
  int    kept = -1;
  real   boost_min_ns = 1e9, boost_max_ns = -1.0;

  function automatic void fail(input string msg);
    failures++;
    if (printed < 40) $display("FAIL %s t=%0.3f ns: %s", label, $realtime / 1000.0, msg);
    printed++;
  endfunction

  function automatic void check(input bit ok, input string msg);
    checks++;
    if (!ok) fail(msg);
  endfunction

  // Icarus 13 returns 1 from $isunknown of a concatenation even when every bit is known:
  // pass the bits through a vector argument.
  function automatic bit unk(input logic [15:0] v);
    return $isunknown(v);
  endfunction

  function automatic bit is_nan(input real r);
    return r != r;
  endfunction

  always @(EN or CODE0 or CODE1) t_in = $realtime;
  always @(posedge EN) t_en_rise = $realtime;
  always @(negedge EN) t_en_fall = $realtime;

  // ---- monitor: the logic against its function, unknowns, outputs low with EN = 0 ----------
  function automatic logic [8:0] expected(input logic en, input logic c1, input logic c0);
    // {ENA, ENB, SW2, SW1, SW0, SWB2, SWB1, SWB0, BOOST-is-not-here: 0}
    logic [2:0] sw;
    if (en === 1'b0) return 9'b0_1_000_000_0;
    sw = {c1 & c0, c1, c1 | c0};
    return {1'b1, 1'b0, sw, ~sw, 1'b0};
  endfunction

  wire [8:0] got = {ENA, ENB, SW2, SW1, SW0, SWB2, SWB1, SWB0, 1'b0};
  bit bad_logic = 0, bad_low = 0, bad_model = 0;
  bit unk_prev[0:13];
  function automatic string out_name(input int i);
    case (i)
      0: return "ENA";   1: return "ENB";   2: return "BOOST";  3: return "SW0";
      4: return "SW1";   5: return "SW2";   6: return "SWB0";   7: return "SWB1";
      8: return "SWB2";  9: return "OUTP";  10: return "OUTN";  11: return "locked";
      12: return "v_outp (NaN)";  default: return "v_outn (NaN)";
    endcase
  endfunction

  initial for (int i = 0; i < 14; i++) unk_prev[i] = 0;

  // Samples half a step off the stimulus grid (every stimulus time is a multiple of 50 ps), so
  // that a sample never shares a time step with an input change.
  initial begin
    #(T_SAMPLE / 2);
    forever begin
      sample();
      #(T_SAMPLE);
    end
  end

  task automatic sample;
    bit settled, b;
    bit u[0:13];
    logic [8:0] exp_v;
    settled = ($realtime - t_in) >= T_PROP && $realtime >= T_PROP;
    if (settled) begin
      // every output of the logic and the model: unknown?
      u[0] = $isunknown(ENA);   u[1] = $isunknown(ENB);   u[2] = $isunknown(BOOST);
      u[3] = $isunknown(SW0);   u[4] = $isunknown(SW1);   u[5] = $isunknown(SW2);
      u[6] = $isunknown(SWB0);  u[7] = $isunknown(SWB1);  u[8] = $isunknown(SWB2);
      u[9] = $isunknown(OUTP);  u[10] = $isunknown(OUTN); u[11] = $isunknown(locked);
      u[12] = is_nan(v_outp);   u[13] = is_nan(v_outn);
      if (in_reset)
        for (int i = 0; i < 14; i++) begin
          if (u[i] && !unk_prev[i]) begin
            reset_unknowns++;
            if (printed < 40) $display("UNKNOWN %s t=%0.3f ns: %s with EN = 0, CODE=%b%b", label,
                                       $realtime / 1000.0, out_name(i), CODE1, CODE0);
            printed++;
          end
          unk_prev[i] = u[i];
        end
      // the logic's function (BOOST apart)
      if (EN !== 1'bx && (EN === 1'b0 || !unk({CODE1, CODE0}))) begin
        exp_v = expected(EN, CODE1, CODE0);
        b = (got !== exp_v);
        if (b && !bad_logic) begin
          checks++;
          fail($sformatf("logic outputs {ENA,ENB,SW2..0,SWB2..0}=%b, expected %b (EN=%b CODE=%b%b)",
                         got[8:1], exp_v[8:1], EN, CODE1, CODE0));
        end
        bad_logic = b;
      end
      // outputs low with EN = 0
      if (EN === 1'b0) begin
        b = (BOOST !== 1'b0) || (OUTP !== 1'b0) || (OUTN !== 1'b0) || (locked !== 1'b0) ||
            (v_outp != 0.0) || (v_outn != 0.0) || is_nan(v_outp) || is_nan(v_outn);
        if (b && !bad_low) begin
          checks++;
          fail($sformatf("EN = 0 but BOOST=%b OUTP=%b OUTN=%b locked=%b v_outp=%g v_outn=%g",
                         BOOST, OUTP, OUTN, locked, v_outp, v_outn));
        end
        bad_low = b;
      end else bad_low = 0;
      // the model known while running
      if (EN === 1'b1 && !unk({CODE1, CODE0})) begin
        b = unk({OUTP, OUTN, locked}) || is_nan(v_outp) || is_nan(v_outn);
        if (b && !bad_model) begin
          checks++;
          fail($sformatf("EN = 1, CODE=%b%b: model outputs unknown (OUTP=%b OUTN=%b locked=%b)",
                         CODE1, CODE0, OUTP, OUTN, locked));
        end
        bad_model = b;
      end else bad_model = 0;
    end
  endtask

  // ---- monitor: BOOST pulses --------------------------------------------------------------
  real t_boost_rise = -1.0, last_width_ns = -1.0;
  int  pulses_this_en = 0;
  always @(posedge EN) pulses_this_en = 0;
  always @(posedge BOOST) begin
    t_boost_rise = $realtime;
    pulses_this_en++;
    checks++;
    if (pulses_this_en > 1) fail("a second BOOST pulse in one EN-high interval");
    if (EN !== 1'b1) begin
      checks++;
      fail("BOOST rose while EN is not 1");
    end
  end
  always @(negedge BOOST) if (t_boost_rise >= 0) begin
    last_width_ns = ($realtime - t_boost_rise) / 1000.0;
    if (timed && last_width_ns > 0.0) begin
      checks++;
      if (last_width_ns > BOOST_MAX_NS)
        fail($sformatf("BOOST pulse %0.3f ns wide, over %0.1f ns", last_width_ns, BOOST_MAX_NS));
    end
    t_boost_rise = -1.0;
  end

  // ---- OUTP edge counter --------------------------------------------------------------------
  bit  meas_on = 0;
  int  meas_n;
  real meas_t0, meas_t1;
  always @(posedge OUTP) if (meas_on && OUTP === 1'b1) begin
    if (meas_n == 0) meas_t0 = $realtime;
    meas_t1 = $realtime;
    meas_n++;
  end

  // Measure OUTP's frequency over `win` ps and whether `locked` held one value throughout.
  task automatic measure(input real win, output real f_hz, output bit lock_all, output bit lock_none);
    real t_end;
    meas_n = 0;
    meas_on = 1;
    lock_all = 1;
    lock_none = 1;
    t_end = $realtime + win;
    while ($realtime < t_end) begin
      #(T_SAMPLE);
      if (locked !== 1'b1) lock_all = 0;
      if (locked !== 1'b0) lock_none = 0;
    end
    meas_on = 0;
    f_hz = (meas_n >= 2) ? (meas_n - 1) / ((meas_t1 - meas_t0) * 1e-12) : 0.0;
  endtask

  // ---- stimulus helpers -------------------------------------------------------------------
  task automatic set_code(input int c);
    CODE0 = c[0];
    CODE1 = c[1];
  endtask

  // Pattern of the logic's outputs for code c with EN = 1 (after T_PROP).
  task automatic check_pattern(input int c, input string where);
    logic [2:0] sw, swb;
    sw  = {SW2, SW1, SW0};
    swb = {SWB2, SWB1, SWB0};
    checks++;
    if (sw !== (3'b111 >> (3 - c)) || swb !== ~(3'b111 >> (3 - c)) || ENA !== 1'b1 || ENB !== 1'b0)
      fail($sformatf("%s: code %0d gives SW=%b SWB=%b ENA=%b ENB=%b, expected SW=%b SWB=%b", where,
                     c, sw, swb, ENA, ENB, 3'b111 >> (3 - c), ~(3'b111 >> (3 - c))));
  endtask

  // Outputs of logic and model in the EN = 0 state (after T_PROP).
  task automatic check_off(input string where);
    checks++;
    if ({ENA, ENB, BOOST, SW2, SW1, SW0, SWB2, SWB1, SWB0} !== 9'b010_000_000 || OUTP !== 1'b0 ||
        OUTN !== 1'b0 || locked !== 1'b0 || v_outp != 0.0 || v_outn != 0.0)
      fail($sformatf("%s: EN = 0 state wrong: ENA=%b ENB=%b BOOST=%b SW=%b%b%b SWB=%b%b%b OUTP=%b OUTN=%b locked=%b v=%g/%g",
                     where, ENA, ENB, BOOST, SW2, SW1, SW0, SWB2, SWB1, SWB0, OUTP, OUTN, locked,
                     v_outp, v_outn));
  endtask

  // EN low for T_LOW (chain empty), then EN rising with code c and injection (f, a).
  // Checks the off state, the pattern, and in timed runs the BOOST pulse (rise within T_PROP
  // of EN, width 2-6 ns). Returns at EN + T_LOCK.
  task automatic wake(input int c, input real f, input real a, input string where);
    real t0;
    EN = 0;
    #(T_LOW);
    check_off({where, ", before EN"});
    set_code(c);
    f_inj = f;
    a_inj = a;
    #(T_PROP);
    check_off({where, ", code set with EN = 0"});
    EN = 1;
    t0 = $realtime;
    #(T_PROP);
    check_pattern(c, where);
    if (timed) begin
      checks++;
      if (!(BOOST === 1'b1 && t_boost_rise >= t0))
        fail($sformatf("%s: no BOOST pulse within %0.1f ns of EN", where, T_PROP / 1000.0));
    end
    #(BOOST_MAX_NS * 1000.0 + 500.0 - T_PROP);
    checks++;
    if (BOOST !== 1'b0) fail({where, ": BOOST still high 6.5 ns after EN"});
    if (timed) begin
      checks++;
      if (last_width_ns < BOOST_MIN_NS || last_width_ns > BOOST_MAX_NS)
        fail($sformatf("%s: BOOST %0.3f ns wide, outside %0.1f-%0.1f ns", where, last_width_ns,
                       BOOST_MIN_NS, BOOST_MAX_NS));
      if (last_width_ns < boost_min_ns) boost_min_ns = last_width_ns;
      if (last_width_ns > boost_max_ns) boost_max_ns = last_width_ns;
    end
    #(t0 + T_LOCK - $realtime);
  endtask

  // At T_LOCK after the last change: locked must hold for T_HOLD with OUTP at f/2.
  task automatic expect_lock(input real f, input string where);
    real fo;
    bit all1, all0;
    measure(T_HOLD, fo, all1, all0);
    checks++;
    if (!all1) fail($sformatf("%s: not locked throughout %0.0f-%0.0f ns after the change at f_inj = %0.4f GHz",
                             where, T_LOCK / 1000.0, (T_LOCK + T_HOLD) / 1000.0, f * 1e-9));
    checks++;
    if (fo <= 0.0 || (fo - f / 2) / (f / 2) > F_TOL || (f / 2 - fo) / (f / 2) > F_TOL)
      fail($sformatf("%s: OUTP at %0.5f GHz, not f_inj/2 = %0.5f GHz", where, fo * 1e-9, f * 0.5e-9));
  endtask

  // ---- the run ----------------------------------------------------------------------------
  initial begin
    real fo, f;
    bit all1, all0;
    int seq[6];
    int prev;
    string sdf;

    if ($value$plusargs("label=%s", label)) ;
    if ($value$plusargs("sdf=%s", sdf)) begin
      $sdf_annotate(sdf, u_ctrl);
      timed = 1;
    end
    if ($test$plusargs("timed") && !timed) begin
      fail("+timed given without +sdf");
    end

    // -- reset: EN = 0, code unknown and floating, from t = 0 --------------------------------
    f_inj = F_MID;                    // injection present while asleep
    a_inj = A_10DBM;
    EN = 0;
    CODE0 = 1'bx;
    CODE1 = 1'bx;
    #(5000);  CODE0 = 1'bz; CODE1 = 1'bz;
    #(5000);  CODE0 = 1'bx; CODE1 = 1'b0;
    #(5000);  CODE0 = 1'b0; CODE1 = 1'bx;
    #(5000);  CODE0 = 1'bx; CODE1 = 1'b1;
    #(5000);  CODE0 = 1'b1; CODE1 = 1'bx;
    #(5000);  CODE0 = 1'bz; CODE1 = 1'b0;
    #(5000);  CODE0 = 1'b1; CODE1 = 1'bz;
    #(5000);  CODE0 = 1'bz; CODE1 = 1'bx;
    #(5000);  CODE0 = 1'b1; CODE1 = 1'b1;
    #(5000);  CODE0 = 1'bx; CODE1 = 1'bx;
    #(5000);
    check_off("reset, code unknown");
    in_reset = 0;

    // -- free: free-running frequency of every code -------------------------------------------
    for (int c = 0; c < 4; c++) begin
      wake(c, 0.0, 0.0, $sformatf("free, code %0d", c));
      measure(T_HOLD, fo, all1, all0);
      f0[c] = fo;
      checks++;
      if (fo < 2.0e9 || fo > 2.9e9)
        fail($sformatf("free, code %0d: OUTP at %0.4f GHz, outside 2.0-2.9 GHz", c, fo * 1e-9));
      checks++;
      if (!all0) fail($sformatf("free, code %0d: locked set with no injection", c));
    end
    for (int c = 1; c < 4; c++) begin
      checks++;
      if (!(f0[c] < f0[c-1]))
        fail($sformatf("free: f0 of code %0d (%0.4f GHz) not below code %0d (%0.4f GHz)", c,
                       f0[c] * 1e-9, c - 1, f0[c-1] * 1e-9));
    end
    kept = 0;
    for (int c = 1; c < 4; c++)
      if ((2 * f0[c] - F_MID) ** 2 < (2 * f0[kept] - F_MID) ** 2) kept = c;

    // -- band: the kept code at both edges and the middle -------------------------------------
    foreach (seq[i]) seq[i] = 0;
    for (int i = 0; i < 3; i++) begin
      f = (i == 0) ? F_LO : (i == 1) ? F_MID : F_HI;
      wake(kept, f, A_10DBM, $sformatf("band, code %0d at %0.2f GHz", kept, f * 1e-9));
      expect_lock(f, $sformatf("band, code %0d at %0.2f GHz", kept, f * 1e-9));
    end

    // -- centre: every code at its own 2 f0 ------------------------------------------------
    for (int c = 0; c < 4; c++) begin
      wake(c, 2 * f0[c], A_10DBM, $sformatf("centre, code %0d", c));
      expect_lock(2 * f0[c], $sformatf("centre, code %0d", c));
    end

    // -- outside: far out of the lock range, locked stays 0 ------------------------------------
    f = 1.3 * 2 * f0[kept];
    wake(kept, f, A_10DBM, "outside");
    measure(T_HOLD, fo, all1, all0);
    checks++;
    if (!all0) fail($sformatf("outside: locked set at %0.3f GHz, 30 %% above 2 f0", f * 1e-9));
    checks++;
    if (fo > 0.0 && (fo - f / 2) ** 2 < (0.01 * f / 2) ** 2)
      fail($sformatf("outside: OUTP at f_inj/2 (%0.4f GHz) though unlocked", fo * 1e-9));

    // -- change: the code changed while running ----------------------------------------------
    wake(kept, 2 * f0[kept], A_10DBM, "change, start");
    expect_lock(2 * f0[kept], "change, start");
    seq[0] = 0; seq[1] = 3; seq[2] = 1; seq[3] = 2; seq[4] = kept; seq[5] = 0;
    prev = kept;
    for (int i = 0; i < 5; i++) begin
      if (seq[i] == prev) continue;
      set_code(seq[i]);
      f_inj = 2 * f0[seq[i]];
      #(T_PROP);
      check_pattern(seq[i], $sformatf("change %0d -> %0d", prev, seq[i]));
      checks++;
      if (BOOST !== 1'b0) fail($sformatf("change %0d -> %0d: BOOST high", prev, seq[i]));
      #(T_LOCK - T_PROP);
      expect_lock(2 * f0[seq[i]], $sformatf("change %0d -> %0d", prev, seq[i]));
      prev = seq[i];
    end

    // -- toggle: EN falls while locked, then a full wake -------------------------------------
    EN = 0;
    #(T_PROP);
    check_off("toggle, EN fell while locked");
    wake(kept, F_MID, A_10DBM, "toggle, after a lock");
    expect_lock(F_MID, "toggle, after a lock");
    // EN falls during BOOST and acquisition, 3 ns after rising; back 3 ns later
    wake(kept, F_MID, A_10DBM, "toggle, short");   // full wake first (returns at EN + T_LOCK)
    EN = 0;
    #(T_LOW);
    EN = 1;
    #(3000);
    EN = 0;
    #(1000);
    checks++;
    if (BOOST !== 1'b0) fail("toggle: BOOST still high 1 ns after EN fell mid-pulse");
    #(T_PROP - 1000);
    check_off("toggle, EN fell 3 ns after rising");
    #(1000);
    EN = 1;
    #(T_LOCK);
    expect_lock(F_MID, "toggle, EN back 3 ns after falling");
    EN = 0;
    #(T_LOW);
    check_off("end");

    $display("tb_logic: label=%s checks=%0d failures=%0d reset_unknowns=%0d boost_min_ns=%0.4f boost_max_ns=%0.4f kept_code=%0d f0_c0_ghz=%0.5f f0_c1_ghz=%0.5f f0_c2_ghz=%0.5f f0_c3_ghz=%0.5f",
             label, checks, failures, reset_unknowns, timed ? boost_min_ns : -1.0,
             timed ? boost_max_ns : -1.0, kept, f0[0] * 1e-9, f0[1] * 1e-9, f0[2] * 1e-9,
             f0[3] * 1e-9);
    $finish;
  end

endmodule
