// lewlock_ctrl: enable, capacitor-bank code and wake boost of lewlock-divider.
//
// Function:
//   ENA = EN, ENB = !EN
//   SW[k]  = EN & (CODE > k), k = 0..2   (thermometer; CODE = {CODE1,CODE0}, 0 = highest f0)
//   SWB[k] = EN & !SW[k]
//   BOOST  = EN & !EN_delayed            (one-shot, 2-6 ns after EN rises; DR6)
// Every output is a product with EN, so with EN = 0 all of them are known (ENB = 1, the rest 0)
// whatever CODE is, even unknown or floating: 0 & x = 0 in the language and in a static CMOS gate.
//
// Synthesised, placed and routed on sky130_fd_sc_hd by the stock ORFS flow (flow/run.sh); the
// delay cells below are kit-cell instances that synthesis keeps as they are (the Liberty reads
// them as black boxes), and flow/keep_chain.tcl keeps them unsized and unbuffered.

module lewlock_ctrl (
    input  logic EN,     // block enable from the radio, 1 = run
    input  logic CODE0,  // tank code, LSB
    input  logic CODE1,  // tank code, MSB
    output logic ENA,    // enable, true: gates the bias mirrors on
    output logic ENB,    // enable, complement: power-down switches (tail to VDD, buffer NOR)
    output logic BOOST,  // fast-start precharge pulse for tail and injection bias (DR6), buf_8
    output logic SW0,    // capbank unit 0 switch on (code >= 1)
    output logic SW1,    // capbank unit 1 switch on (code >= 2)
    output logic SW2,    // capbank unit 2 switch on (code = 3)
    output logic SWB0,   // unit 0 off-side drive: high only while enabled and unit off
    output logic SWB1,
    output logic SWB2
);

  // Chain length: 9 x clkdlybuf4s50_1. ctrl_tran.sp, on the kit's cell netlists (no wiring or
  // junction parasitics), measures BOOST 3.23 ns at tt, 4.41 ns at ss (1.71 V, -40 C) and
  // 2.60 ns at ff (1.89 V, 85 C): about equal margins to 2 and 6 ns. The Liberty, parasitics
  // included, is ~17% slower per cell (0.44 ns at tt; 0.57 ns in ss_n40C_1v76, 5.1 ns for
  // nine), so a drawn chain should still stay under 6 ns at ss. The logic bench times the
  // routed cells from that Liberty: 5.39 ns (ss_n40C_1v76, +5 %) and 2.76 ns (ff_100C_1v95,
  // -5 %), benches/logic.py, 2026-12-22.
  localparam int NDLY = 9;

  // ---- enables -------------------------------------------------------------------------
  // Plain wires here; the flow's synthesis puts a kit buffer on ENA (a port-to-port wire gets
  // one) so that the pin EN never drives the bias gates directly and ENA is a separate driven
  // net in the SPICE subcircuit.
  assign ENA = EN;
  assign ENB = ~EN;

  // ---- capacitor bank thermometer --------------------------------------------------------
  // CODE > 0, > 1, > 2 written out on the two bits; ANDed with EN so a disabled block leaves
  // every switch off and every off-side drive low (no current path through the 20 kOhm
  // switch resistors while asleep).
  logic gt0, gt1, gt2;
  assign gt0 = CODE1 | CODE0;
  assign gt1 = CODE1;
  assign gt2 = CODE1 & CODE0;

  assign SW0  = EN & gt0;
  assign SW1  = EN & gt1;
  assign SW2  = EN & gt2;
  assign SWB0 = EN & ~gt0;
  assign SWB1 = EN & ~gt1;
  assign SWB2 = EN & ~gt2;

  // ---- wake boost one-shot ---------------------------------------------------------------
  // dly[0] = EN; dly[NDLY] = EN delayed by the chain. BOOST is high from EN rising until the
  // delayed copy arrives. On EN falling, EN = 0 forces BOOST low at once, so there is no pulse
  // and no glitch; the chain then empties in about the same time, which is the shortest EN-low
  // time that still gives a full-width pulse on the next rise.
  logic [NDLY:0] dly;
  assign dly[0] = EN;

  for (genvar i = 0; i < NDLY; i++) begin : g_dly
    // Kit delay buffer with long-channel (L = 0.5 um) inner stages, ~0.4 ns each at tt.
    // Not dlygate4sd3_1, though slower: its 0.42/0.5 um pfet_01v8_hvt sits in a model bin
    // whose ss corner is stronger than tt (Vth 0.41 V against 0.97 V), so that chain gets
    // faster at ss. Kept (black box + keep) so synthesis cannot remove the chain as logically
    // redundant; it alone sets the pulse width.
    (* keep *)
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_dly (
        .A(dly[i]),
        .X(dly[i+1])
    );
  end

  // The one-shot's gate drives a kit buffer sized for BOOST's load (R11): the switch gates in
  // the tail (M4, M7, M10, M13, M19, M21 and the BOOSTB inverter) and the injection bias
  // (MSB1, MSB2), about 0.1 pF. A nor2b_1 alone took 2.2 ns (tt) and 3.3 ns (ss_cold) to 90 %,
  // longer than the wake boost has; buf_8 drives 0.1 pF in well under 0.2 ns. Kept (black box
  // + keep) so synthesis cannot fold it away as a plain wire.
  logic boost_g;
  assign boost_g = EN & ~dly[NDLY];

  (* keep *)
  sky130_fd_sc_hd__buf_8 u_boost_buf (
      .A(boost_g),
      .X(BOOST)
  );

endmodule
