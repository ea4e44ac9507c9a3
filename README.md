# lewlock-divider

lewlock-divider is a divide-by-2 injection-locked frequency divider (ILFD) IP on SKY130 for a
duty-cycled 2.4 GHz low-power radio. It follows a 4.8 GHz VCO, locks across 4.76 to 5.00 GHz at
-10 dBm injection from a 100 Ohm differential source, gives a CMOS differential output at
2.38-2.50 GHz into 50 fF per side, and wakes locked within 20 ns of EN. Its tank is a pair of
magnetically coupled coils with a switched MIM capacitor bank on the secondary (2-bit code), a
complementary cross-coupled core, series NMOS/PMOS injection pairs with a common-mode-referred
bias (injection NMOS in isolated p-wells, no body effect), a gated PMOS tail mirror with a wake
boost, and a CMOS output buffer.

State: the whole divider as transistors; the core (cross pairs, injection pairs and bias,
capacitor bank, tail) is drawn in Magic (`layout/core.tcl`), DRC-clean and LVS-matched, and
every row runs on its capacitance-only extraction. The buffer stays schematic; the control logic
goes through the kit's stock digital flow (placed and routed, below), and every whole-circuit
run simulates its routed cells at transistor level. The timed model (model/), an
amplitude-and-phase model whose tables come from block runs of the circuit, meets the
model-agreement row and its two edge rows at tt, and the logic's bench runs around it. The
datasheet, doc/datasheet.md, opens with the centre-frequency error budget.

## Block diagram

```
 IREF 20 uA -->[tail: NMOS diode (off with EN = 0), gated mirror, PMOS diode + boost, PMOS tail]-- VT 1.8 mA
 VDD               ^ ENA ENB BOOST (kit buf_8)       | IBN 90 uA (injection bias)
 EN ------>[ctrl ]-+                       [negres: PMOS x-pair on VT, NMOS x-pair to VSS]
 CODE[1:0]>[kit  ]--> SW[2:0], SWB[2:0]        TP o------L1 10 nH------o TN   coils (model, Q = 8)
           [cells]        |                    |      Cp (MIM)          |
                          |                    |         k = 0.7        |
                          +-----> [capbank: 3 units on SECP-L2 8 nH/SECC-SECN, SECC = VSS]
 INJP/INJN (100 ohm diff) --Cc--> [inj: two series NMOS/PMOS pairs across TP-TN]
                     TP, TN --> [buf: self-biased, tapered, NOR with ENB] --> OUTP/OUTN (50 fF)
 |<------------------- drawn core: tail, negres, capbank, inj (layout/core.tcl) ------------->|
```

![layout of the core](doc/core_layout.png)

The core, 174.8 x 244.6 um (42762 um2), as `make doc/core_layout.png` draws it from the GDS.
Wiring on the tank nodes (capacitance only, `make netcap`): TP 92.6 fF, TN 89.9 fF (22.1 fF of
it between them), SECP 91.0 fF, SECN 90.0 fF (19.9 fF between them).

## Results, extracted core

Each figure names its run. "Extracted": the core's capacitance-only extraction by sign-off; the
buffer schematic and the control logic as routed kit cells (Control logic, below). The run:
`.ci/run` on a clean clone of commit c75a918 with an empty HOME, 2026-12-23 (`signoff run
signoff/core.toml` and `signoff/lewlock.toml` inside it; exit 0 in 2007 s); the figures below
were read from its bench logs (build/signoff/lewlock/spec, build/signoff/core/spec). SIGNOFF
PASS lewlock: 2 passed. SIGNOFF OPEN core: 4 passed; open: spec (itail, in signoff/pending).
Only SIGNOFF PASS is signed off. The model's committed tables are from `make model-params` on
the same tree before its commit (width / lower / upper 4.62 / 1.59 / 10.83 %, as in the run).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| lock, one code covers 4.76 / 4.88 / 5.00 GHz at -10 dBm | 1 (code 0) | 1 (code 1) | 1 (code 0) | 1 |
| lock margin shown by runs: edge trials 1 % beyond each band edge (4.7129, 5.0500 GHz) lock | 1.0 % | 1.0 % | 1.0 % | >= 1.0 % (project row) |
| half-width H of the kept code (three locked phases) | 8.29 % | 7.11 % | 8.57 % | >= 6 % (project row) |
| the three-phase fit's centre and worse-edge margin (chooses the code; no row) | 4.887 GHz, 5.84 % | 4.867 GHz, 4.27 % | 4.854 GHz, 5.39 % | - |
| wake-up at 4.76 / 5.00 GHz, worst of three EN phases over one output period, against the output phase 40 ns after EN | 4.54 / 4.30 ns | 7.34 / 6.37 ns | 3.58 / 4.12 ns | <= 20 ns |
| output swing, differential | 3806 mVpp | 3061 mVpp | 3942 mVpp | >= 600 mVpp |
| supply power, locked at 4.88 GHz, read 30-40 ns after EN (at ss_cold the settled power is higher: below) | 5.62 mW | 3.58 mW | 7.76 mW | <= 9 mW (tt) |
| lock at -16 dBm, 4.82 / 4.89 / 4.96 GHz, code picked on its own (both bracketing codes tried) | 1 (code 0; code 1 too) | 1 (code 0; code 1 misses 4.96 GHz) | 1 (code 0; code 1 too) | 1 (stretch) |
| injection pins' admittance ratio at 4.88 GHz (R19) | 1.02 | 1.24 | 1.03 | <= 1.5 (project row inj_yratio) |
| free-running f0, codes 0-3 (GHz) | 2.494 / 2.387 / 2.292 / 2.199 | 2.478 / 2.364 / 2.255 / 2.152 | 2.479 / 2.386 / 2.305 / 2.226 | windows of the limits |
| code steps | 4.48 / 4.15 / 4.23 % | 4.82 / 4.81 / 4.82 % | 3.90 / 3.51 / 3.55 % | 3.0-6.0 % (project rows) |
| stress_v: largest voltage between two terminals of the bank switches, the cross pairs and the injection devices, in the start-up bench's free-running runs (not the buffer, whose devices exceed 1.95 V at a 1.89 V supply: below) | 1.813 V | 1.729 V | 1.908 V | <= 1.95 V (project row) |
| power-down, VDD / VDD plus IREF | - | - | 0.068 / 0.068 uA | <= 2 uA (ff_hot) |
| tail current of the core alone | 1.836 mA | 1.233 mA | 2.179 mA | 1.8 mA +-15 % (project row; missed at ss_cold and ff_hot, signoff/pending) |
| model's -10 dBm width / lower edge / upper edge against the transistors' (model bench, code 1) | 4.62 / 1.59 / 10.83 % | - | - | <= 15 % each (model_agreement, model_edge_low, model_edge_high) |
| model's g1 at -10 dBm / linearised half-width g1 / (4 w C_s) | 2.485 mS / 8.72 % | - | - | >= 2.4 mS / >= 6 % (project rows) |

Mismatch, eight fixed-seed samples at tt (same run): every sample locks its band with code 0,
margin_pct 1.0 in all eight (sample 7 took its reference from the 80 ns run), H 7.54-8.51 %,
wake-up 3.50-5.16 ns (4.76 GHz) and 2.71-4.69 ns (5.00 GHz).

What these figures hold for: the lock bench's own conditions, that is VDD settled before EN
rises, and IREF from a PMOS current mirror (W 8 / L 2 um) with no capacitance added on the pin.
Each wake-up and power figure comes from a run of 40 ns after EN. The supply power is read 30-40
ns after EN. At ss_cold the tail is still settling then, and a locked divider started from its
DC point draws about a fifth more. Wake-up times are taken against the output phase 40 ns after
EN, which at ss_cold still lies about 2 deg from the settled one. Capacitance on the IREF pin
slows wake-up: with 1 pF on it the wake-up row fails at ff_hot, 5.00 GHz. With EN high while VDD
ramps, the divider starts late. The stress row leaves out the output buffer, whose standard-Vt
output devices reach 2.02 V at ff_hot (1.89 V). The runs behind these statements are run [G] of
the datasheet, section 5b (2026-12-24): diagnostic copies of the lock bench's run, made outside
sign-off and not committed as benches.

The drawn core: DRC 0 (Magic full rules and KLayout's deck), LVS match (netgen), netcap TP 92.6
/ TN 89.9 fF and SECP 91.0 / SECN 90.0 fF (make netcap), injection pairs interleaved about the
cross pairs' axis, Cp and the bank units as anti-parallel halves, the secondary's wiring 2.49
Ohm to the farthest bank unit, 9.8 % of its switch (make secres; R20).

The schematic runs about 5-7 % higher in frequency than the extraction (`LEWLOCK_SCHEMATIC=1`,
`signoff sim ... --schematic`); the capacitor bank (Cp two 4.2 um halves, units two 6.32 um halves
per MIM) is set on the extracted core; code 0 sits at 2.52 GHz at tt. Crossings of process, supply,
temperature and passives are recorded in `doc/crossings.md`; the review findings and what
covers each in `doc/design_review.rst`; design failures in `doc/failures.md`; the datasheet,
with the error budget and the recorded sweeps, in `doc/datasheet.md`.

Still open (signoff/pending): the tail current over corners and mirror headroom at ss_cold (R12;
two replica tails tried on the schematic and not drawn, doc/failures.md), the tail current 2 ns
after EN (R11), the buffer's duty at ss, the buffer's output devices at a 1.89 V supply
(2.02-2.05 V against the stress row's 1.95 V, which does not cover the buffer), wake-up in
mismatch at ss_cold (R27: two of eight samples, 3 and 7, not locked at 5.00 GHz with code 1, nor
clear of the lock and margin rows with their own code pick; make sweep-wake,
results/wake_mismatch_ss_cold.csv; a 4.9 kOhm R1 cleared all eight), and the timed model at code
0, whose upper edge misses by 0.66 points (the model bench picks code 1 on this core). The coil
crossings' lock runs (R25) are in doc/crossings.md (on the previous drawing): locked with
margin_pct 1.0 and -16 dBm at all four.

Wall time: `.ci/run` on a clean clone of c75a918 took 33 min 27 s (make test 2005 s) on 8
cores with nothing else running, 2026-12-23; the project's aim is 25 min. Earlier clean-clone
runs took 56 min (CI's landing run of 0a6cf7f) and 86 min (c5929dd, a machine 3.4 times slower
that day). A lock corner is 22 ngspice runs (the -16 dBm points with both bracketing codes), two
at once (LOCK_JOBS); sign-off runs eight lock benches at once; the model bench is 120 runs, four
at once.

## Model

`model/lewlock_ilfd.sv` is a timed real-number SystemVerilog model of the analog part (core,
tank, injection, tail, buffer) for chip simulations in Icarus 13 (`-g2012`), driven by the
control logic's outputs (ENA, ENB, BOOST, SW0-2, SWB0-2) with the injection as two reals
(frequency, peak open-circuit differential amplitude). It is an amplitude-and-phase (envelope)
model from the circuit's own admittances across TP-TN: with a the tank amplitude, theta twice
the tank's phase lag against half the input, w = pi f_inj and C_s = (1/2) dB_T/dw,

    2 C_s da/dt     = -a [ G_T(w) + G_N(a) + Re Dy0(a, A) + Re(y1(a, A) e^{j theta}) ]
    C_s d(theta)/dt =      B_T(w) + B_N(a) + Im Dy0(a, A) + Im(y1(a, A) e^{j theta})

the real and imaginary parts of 2 C_s dV/dt = -Y V for the envelope V = a e^{-j theta / 2}.
Y_T = G_T + j B_T is the tank against frequency per code (every device at its DC point), Y_N =
G_N + j B_N the core's large-signal departure from rest against amplitude, Dy0 and y1 the
injection pairs' change of mean admittance and their second-harmonic conductance (|y1| = g1 /
2) against amplitude and input level. Linearised (B_T = 2 C_s (w - w0), y1 constant) the phase
equation is Adler's law with H = g1 / (4 w C_s); the amplitude equation gives the wake-up's
growth from the seed (the core's conductance against the tank's and the pairs' loss, and the
pumping) and the fall of the tank towards the lower locking edge that Adler's sine alone does
not have. The model's header says how each term is taken. The outputs are raised cosines of the
buffer's swing, and `locked` is 1 while the injection is on, |d(theta)/dt| is within the lock
measurement's drift limit and the swing above its floor. A control pattern that is not a
thermometer code with its complement, an unknown enable, or an injection input that is not a
number, held longer than 300 ps, is reported by `$error` and drives OUTP/OUTN to 'x. Its
parameters are `model/lewlock_params.svh` (scalars) and `model/lewlock_tables.svh` (the
tables), both written by the model bench (`make model-params`).

The model bench (`benches/model.py`, sign-off bench `model`, tt only) takes its tables from block
runs of the circuit at points fixed in `benches/modelblocks.py`: an AC run of the whole
divider's tank per code (281 points, 1.8-3.2 GHz), the core alone with ideal control levels
driven by a sine across TP-TN at 8 amplitudes (20 mV, 0.1-0.7 V) at the small-signal resonance
of the kept code, and the same with the injection at -13, -10 and -7 dBm in 4 phases at the
7 amplitudes from 0.1 V (84 runs, the phases giving Dy0 and y1 by a Fourier fit). One EN-rise
run gives the bias delay T_BIAS, the seed and the output swing. It writes both parameter files,
finds the model's own -10 dBm range by running it in Icarus (`model/tb_width.sv`), and only
then bisects the transistors' -10 dBm edges to 0.15 % with trials judged on the output and on
the tank's envelope (`benches/edgetrial.py`): the compared edges are never read before the
parameters are written, and no parameter is chosen by them.

Runs: the model bench standalone at tt (`benches/model.py --out`, as `make model-params` runs
it; core as extracted, control logic as routed cells, 2026-12-23 06:16 UTC, three ngspice runs
at once on a machine shared with five to seven others), which wrote the committed parameters,
and the model bench inside the sign-off run above (four at once):

| figure | standalone (committed parameters) | sign-off run | row |
|---|---|---|---|
| transistors' f0, codes 0-3 (code pick) | 2.5872 / 2.4720 / 2.3668 / 2.2674 GHz | 2.5872 / 2.4720 / 2.3668 / 2.2674 GHz | - |
| model's free-running f0, codes 0-3 (the tables) | 2.5448 / 2.4449 / 2.3473 / 2.2534 GHz | 2.5448 / 2.4449 / 2.3473 / 2.2534 GHz | - |
| free-running tank amplitude, code 1 | 0.361 V | 0.361 V | - |
| g1 at -10 dBm, C_s, H = g1 / (4 w C_s) | 2.916 mS, 444.7 fF, 10.67 % | 2.916 mS, 444.7 fF, 10.67 % | model_g1 >= 2.4 mS, model_halfwidth >= 6 %: met |
| block runs: worst drift / part left by the first-order fit in theta | 0.50 % / 16.2 % | 0.50 % / 16.2 % | - |
| T_BIAS, seed, output swing AMP_VPP (one EN-rise run) | 1.216 ns, 0.385 mV, 3.805 Vpp | 1.216 ns, 0.385 mV, 3.804 Vpp | - |
| model's -10 dBm range (Icarus) | 4.3459-5.4371 GHz, 1091.1 MHz | 4.3459-5.4371 GHz, 1091.1 MHz | - |
| transistors' -10 dBm edges (bisected, 30 ns trials, judged on output and tank) | 4.3338-5.4756 GHz, 1141.7 MHz | 4.3338-5.4763 GHz, 1142.5 MHz | - |
| width_error_pct / edge_low_error_pct / edge_high_error_pct | 4.43 / 2.12 / 6.75 % | 4.49 / 2.11 / 6.87 % | model_agreement, model_edge_low, model_edge_high <= 15 %: met |
| ngspice runs, wall time | 117, 24.6 min | 118, 15.3 min | - |

The last locked and first unlocked trials of the standalone run's edges, run again over 200 ns
with the same judgement (`make edges` with EDGE_CONFIRM, EDGE_T_NS=200, EDGE_A_REF_MV=520.2):
4.3363 GHz locked (tank 0.51 of the centre), 4.3314 GHz not locked (its output locks by
200 ns, but the tank holds 0.49 of the centre's amplitude), 5.4733 GHz locked, 5.4778 GHz not
locked (a 228 deg drift): both edges stand. At ss_cold and ff_hot the bench was run once outside CI (doc/datasheet.md,
section 5a): width 6.70 / 0.81 %, lower edge 16.55 / 10.99 %, upper edge 29.95 / 9.37 % of the
half-width; at ss_cold the model's free-running f0 sits 1.7 % above the transistors'
(doc/failures.md, Model). The model runs in Icarus at 13.7 us of CPU a 1 ps step against the
Adler model's 10.4 us, both in the width bench side by side on one loaded machine: 1.32 times.
The planted fault `inj_pmos_half` (the PMOS injection devices entered with 12 fingers instead
of 24) leaves the divider locking (4.630-5.171 GHz at -10 dBm on a patched copy) and drops the
block runs' g1 to 1.321 mS: the row model_g1 fails (sign-off run of c5929dd).

## Control logic

`rtl/lewlock_ctrl.sv`: ENA = EN, ENB = !EN, SW[k] = EN & (CODE > k), SWB[k] = EN & !SW[k], and
BOOST = EN & !EN delayed by nine kit delay cells (clkdlybuf4s50_1) through a kit buf_8.

**Flow** (`flow/run.sh`, `make flow`; the bench `flow`): the stock OpenROAD-flow-scripts
sky130hd flow, `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, from the RTL to GDS
on a 50 x 50 um die. Corners: CORNERS = slow fast with the kit Liberty nearest the
specification's corners: `ss_n40C_1v76` for 1.71 V, -40 C (ss_n40C_1v60 is 0.11 V away against
0.05 V) and `ff_100C_1v95` for 1.89 V, 85 C (ff_n40C_1v95 is 125 C away). Constraints
(`flow/constraint.sdc`): a 10 ns virtual clock for the EN and CODE paths, 1 ns input and output
delays against it, the loads of `benches/design/ctrl_tran.sp`, a 5 % derate
(set_timing_derate -early 0.95 -late 1.05). The delay chain, its nets and BOOST's buf_8 are
dont_touch from the first repair on (`flow/keep_chain.tcl`), and ports are not buffered. After
the flow, `flow/report.tcl` reads the routed design in three OpenROAD sessions: the routing DRC
(the router's report and log, which must agree), `check_antennas`, every cell's supply pins,
the kept chain; then the timing with one Liberty corner loaded at a time (routed SPEF, the SDC
above).

| figure (the sign-off run in Results above, 2026-12-23; the same in `signoff sim` on 2026-12-22) | value | limit |
|---|---|---|
| violations: routing DRC + nets with antenna violations | 0 + 0 | 0 |
| worst slack, slow Liberty (setup 1.871 ns, hold 2.060 ns) | 1.871 ns | >= 0 |
| worst slack, fast Liberty (setup 4.648 ns, hold 2.042 ns) | 2.042 ns | >= 0 |
| delay cells kept, BOOST driven by | 9, buf_8 | - |

The ORFS run takes 56-70 s of wall time on one core (NUM_CORES=1; the bench about 73 s with its
reports).

**Logic bench** (`benches/logic.py`, `make logic`; the bench `logic`): `benches/logic/tb_logic.sv`
in Icarus 13 (-g2012), the logic in front of the timed model `model/lewlock_ilfd.sv`, run three
times: on the RTL (kit cells at zero delay), and on the routed netlist with the kit cells'
Verilog timing models and an SDF that OpenSTA writes from the slow and from the fast Liberty
above (pre-layout loads as in the flow's SDC; cell delays x 1.05 at slow and x 0.95 at fast,
the derate on the side that narrows the BOOST window). Checks: EN rise and fall, the SW/SWB
pattern against every code (a monitor compares every output with the function at all times),
each code's free-running frequency in the model (f0 falling with the code), the model's
`locked` with the injection inside the band (the kept code at 4.76, 4.88 and 5.00 GHz, every
code at its own 2 f0) and OUTP at f_inj/2, `locked` staying 0 far outside, codes changed while
running (every bit both ways), EN dropped while locked and 3 ns into a wake, outputs of logic and
model low whenever EN is low, at most one BOOST pulse per EN-high interval, each at most 6 ns,
and each full wake's pulse 2-6 ns wide. Reset test (first part of each run): EN low from t = 0
with CODE0/CODE1 unknown and floating in turn; every output of the logic and the model sampled
for unknowns (a real output counts when NaN).

| figure (the sign-off run in Results above, 2026-12-23, with the committed model parameters) | value | limit |
|---|---|---|
| failed checks (499 checks in the three runs) | 0 | 0 |
| unknown outputs with EN low (reset test) | 0 | 0 |
| BOOST width, slow Liberty x 1.05 / fast Liberty x 0.95 | 5.391 / 2.762 ns | 2-6 ns |
| model's free-running f0, codes 0-3; code kept for 4.88 GHz | 2.587 / 2.472 / 2.367 / 2.267 GHz; 1 | - |

The planted fault `logic_swapped_bits` (SW0 and SW2 swapped with their SWB in the RTL) makes the
bench fail 84 checks (codes 1 and 2 give SW = 100 and 110; the model reports the patterns and
does not run), on a patched copy rebuilt by `make ctrl`.

**The routed netlist in the whole-circuit runs.** The flow also writes the routed design as kit
cells (OpenROAD `write_cdl` with the kit's `sky130_fd_sc_hd.cdl` as masters). That netlist runs
in ngspice with the kit's cell subcircuits: each used cell's pin list in the kit CDL equals the
one in the kit SPICE. `rtl/cdl2spice.py` matches its ports by name into the top's pin order (the
CDL lists them alphabetically), writes plain names for OpenROAD's escaped ones, and appends the
kit cells' subcircuits; `make ctrl` writes `build/ctrl/lewlock_ctrl.spice` this way, with the
same subcircuit pins as before, so every whole-circuit run simulates the cells as routed
(the flow's own synthesis picked buf_4 on ENA, inv_1 on ENB, nor3b_2 on SWB0; tap cells
included; no wiring). The Yosys script and its converter (cells2spice) are gone. Cost: `make
all` runs the flow, about a minute more. `make ctrl-tran` at tt on it: BOOST 3.226 ns (as on the
Yosys netlist: the chain is the same), EN to ENA 86 ps (98 ps), to SWB0 197 ps (302 ps), every
level on its rail (level_errors 0), 0.17 nA idle.
`make main` at tt on the extracted core with the routed cells (2026-12-22): code 1, band locked,
H 8.712 %, margin_pct 5.856 %, centre 4.909 GHz, wake-up 6.022 / 5.909 ns, swing 3814.1 mVpp,
supply 5.540 mW, -16 dBm locked; on the Yosys netlist the same run (review table, R14) gave H 8.696 %, margin_pct
6.030 %, centre 4.900 GHz, 6.023 / 5.911 ns, 3814.7 mVpp, 5.585 mW. Every corner and mismatch
sample of the sign-off run above simulates the routed cells.

## Pins

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.71-1.89 V; one ground (the substrate) |
| INJP, INJN | in | 100 Ohm differential source, AC-coupled inside; -10 dBm = 283 mV peak open-circuit |
| IREF | in | 20 uA sourced into the pin, returned to VSS while EN = 1; no current with EN = 0 (the pin rises to the source's compliance). The wake-up figures hold for 20 uA from a PMOS current mirror (W 8 / L 2 um) with no capacitance added on the pin, as the lock bench feeds it. Capacitance added on the pin slows wake-up, because while BOOST is high the boost copies the pin's fall after EN rises; with 1 pF on the pin the wake-up row fails (datasheet, section 5b) |
| EN | in | 1 run; 0 power-down with both outputs at VSS. Raise EN only once VDD is within 1.71-1.89 V: with EN high while VDD ramps, the divider starts late: at ss_cold it locked more than 20 ns after a 1 ns ramp ended, and on a 100 ns ramp the BOOST pulse does not fire (datasheet, section 5b) |
| CODE0, CODE1 | in | tank code, 0 = highest frequency |
| OUTP, OUTN | out | CMOS, 50 fF per side |
| TP, TN | probe | tank nodes, brought out of the top subcircuit for the benches' probes and seed noise only |

## Commands

    make main     # the whole divider, core as extracted (LEWLOCK_CORNER=tt|ss_cold|ff_hot,
                  # default tt): code pick, wake-up at both band edges, locked at 4.88 GHz
    make test     # build from source, pytest, then `signoff run` on each configuration in signoff/
    make model-params  # the model bench standalone at tt, extracted core: rewrites
                       # model/lewlock_params.svh and lewlock_tables.svh (about 117 ngspice
                       # runs, MODEL_JOBS at once, <= 4)
    make flow     # the control logic's stock ORFS flow alone (work folders in build/flow)
    make logic    # the logic bench alone (Icarus; work files in build/logic)

`.ci/run` installs what CI uses (make and patch from Debian, numpy and pytest from PyPI),
checks for the tools of the machine image, runs `make test` and prints signoff/pending.
Layout: `make layout` (build/layout/core.gds from layout/core.tcl, and the core's LVS
schematic), `make doc/core_layout.png`, `make netcap` (wiring capacitance per net of the
extraction, which it makes first with `signoff extract signoff/core.toml`).
Design benches: `make tank` (tank impedance, C_s, predicted H, loop gains per code, g0 and g1),
`make dcop` (DC point, mirror headroom and injection overdrives at the corners and crossings),
`make tailwake` (tail current and IBN 2 ns after EN in the whole divider, corners and
crossings), `make buf-check`, `make ctrl-tran`, `make edges` (locking edges of one code
bisected to 0.15 % with trials judged on the output and the tank, against the three-phase
margin; EDGE_CONFIRM with EDGE_T_NS and EDGE_A_REF_MV runs given points only), and
`python3 benches/design/at_corner.py [--extracted] CORNER DECK` (any plain deck at a corner or
crossing; `make models crossing-models` writes the model headers).
Model: `make model` compiles the model and its width bench (part of `make all`), `make
model-width` prints the committed model's -10 dBm range for code 1 (MODEL_CODE, MODEL_A_V).
Recorded sweeps (long, not in CI; CSVs in results/, each naming its target, script, commit,
date, corner and netlist in its first lines): `make sweep-mismatch` (100 mismatch samples at
tt), `make sweep-edges` (locking edges against injection power), `make sweep-wake` (wake-up
over 16 EN phases per band edge and corner, and 8 mismatch samples at ss_cold), `make sweep-duty` (output duty per corner), `make budget`
(centre-frequency budget), `make pnoise` (added phase noise, an estimate) and `make plots`
(the datasheet's PNGs, matplotlib). At most five ngspice runs at once across them
(benches/sweeps/sweeplib.py). The datasheet is doc/datasheet.md.

## Tools

ngspice 45, xschem (netlists the leaves), Magic (draws the core with the kit's device
generators), Netgen and KLayout (LVS and DRC through sign-off; KLayout draws the layout
picture), OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD and Yosys (read_slang) for the
logic's flow, OpenSTA (`sta`) and Icarus Verilog 13 for the logic bench and the model, Python 3
with numpy and pytest (matplotlib for `make plots` only), GNU make and patch, the sky130A kit
under $PDK_ROOT, and `signoff`, the project's sign-off tool: only SIGNOFF PASS, the last line
of `signoff run`, is signed off.
SIGNOFF OPEN means that all that failed stands in signoff/pending.

## Layout of the repository

`xschem/` leaves (negres, capbank, inj, tail, buf); `spice/` the core over its leaves
(core.spice), the top (lewlock.spice, its body lewlock_body.spice) and the coil model; `layout/`
the core's Magic script, the picture script and the per-net capacitance script; `rtl/` control
logic and the converter of its routed netlist (cdl2spice.py); `flow/` the stock flow's script,
configuration, constraints, chain hook and report; `model/` the timed model, its parameters and
its width bench; `benches/` (startup.sp, pd.sp, core_dc.sp, lock.py, lockfit.py, edgetrial.py,
logic.py with logic/, model.py, modelblocks.py, modelfit.py, design/); `signoff/` (lewlock.toml
and core.toml with their locked limits, pending); `tests/` (cases/, faults/); `doc/` (review
table, crossings, failure notes, layout picture).
