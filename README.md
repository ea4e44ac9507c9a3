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
run simulates its routed cells at transistor level. The timed model (model/) and the logic's
bench around it are built; the model misses the model-agreement row (below). The datasheet,
doc/datasheet.md, opens with the centre-frequency error budget.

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

The core, 167.7 x 232.9 um (39031 um2), as `make doc/core_layout.png` draws it from the GDS.
Wiring on the tank nodes (capacitance only, `make netcap`): TP 72.5 fF, TN 69.3 fF (14 fF of
it between them), SECP 37 fF, SECN 44 fF.

## Results, extracted core

Each figure names its run. "Extracted": the core's capacitance-only extraction by sign-off; the
buffer schematic and the control logic as routed kit cells (Control logic, below). The run:
`.ci/run` on a clean clone of commit ca8c9c7 with an empty HOME, 2026-12-23 (`signoff run
signoff/core.toml` and `signoff/lewlock.toml` inside it; both SIGNOFF OPEN, exit 0, every open
item in signoff/pending). Only SIGNOFF PASS would be signed off.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| lock, one code covers 4.76 / 4.88 / 5.00 GHz at -10 dBm | 1 (code 1) | 1 (code 2) | 1 (code 1) | 1 |
| half-width H of the kept code (three locked phases) | 8.75 % | 7.41 % | 9.31 % | >= 6 % (project row) |
| worse-edge lock margin `margin_pct` | 6.24 % | 4.30 % | 5.93 % | >= 1.0 % (project row) |
| centre of the kept code (fit) | 4.885 GHz | 4.856 GHz | 4.846 GHz | - |
| wake-up at 4.76 / 5.00 GHz, worst of three noise draws | 6.0 / 5.9 ns | 4.6 / 8.0 ns | 5.3 / 5.3 ns | <= 20 ns |
| output swing, differential | 3811 mVpp | 3157 mVpp | 3953 mVpp | >= 600 mVpp |
| supply power, locked at 4.88 GHz | 5.54 mW | 3.63 mW | 7.63 mW | <= 9 mW (tt) |
| lock at -16 dBm, 4.82 / 4.89 / 4.96 GHz | 1 | 0 | 1 | 1 (stretch, missed at ss_cold) |
| free-running f0, codes 0-3 (GHz) | 2.587 / 2.472 / 2.367 / 2.267 | 2.579 / 2.454 / 2.333 / 2.222 | 2.568 / 2.472 / 2.378 / 2.293 | windows of the limits |
| code steps | 4.67 / 4.44 / 4.38 % | 5.06 / 5.20 / 4.98 % | 3.88 / 3.93 / 3.71 % | 3.0-6.0 % (project rows) |
| stress_v (largest voltage across a device) | 1.814 V | 1.731 V | 1.911 V | <= 1.95 V (project row) |
| power-down, VDD / VDD plus IREF | - | - | 0.090 / 0.090 uA | <= 2 uA (ff_hot) |
| outputs' highest level, EN low, injection on | 0.001 mV | 0.001 mV | 0.004 mV | <= 50 mV (project row) |
| tail current of the core alone | 1.836 mA | 1.233 mA | 2.179 mA | 1.8 mA +-15 % (project row; missed at ss_cold and ff_hot, signoff/pending) |
| model's -10 dBm width against the transistors' (model bench) | 17.2 % | - | - | <= 15 % (missed, signoff/pending) |
| model's half-width at -10 dBm | 9.48 % | - | - | >= 6 % (project row) |
| logic bench failures / unknown outputs in reset | 0 / 0 | - | - | 0 / 0 |
| flow: violations / worst slack slow / fast (5 % derate) | 0 / 1.871 / 2.042 ns | - | - | 0 / >= 0 / >= 0 |

Mismatch, eight fixed-seed samples at tt (same run): all lock with code 1; H 8.13-9.23 %,
margin_pct 5.29-6.43 %, wake-up 5.39-6.65 ns (4.76 GHz) and 5.51-6.11 ns (5.00 GHz), one
noise draw each. The drawn core: DRC 0 (Magic full rules and KLayout's deck), LVS match
(netgen), and its planted fault caught (a missing via on a cross-pair gate, by LVS). The three
planted faults of the whole divider failed their rows: a bank unit on the wrong thermometer
bit (step_12, 0.07 %), the injection gate resistor returned to VDD (model_halfwidth, 0 %: the
model bench's pair runs do not lock), two thermometer bits swapped in the logic (logic_bench,
84 failed checks).

The schematic runs about 5-7 % higher in frequency than the extraction (`LEWLOCK_SCHEMATIC=1`,
`signoff sim ... --schematic`); the capacitor bank (Cp 6.0 um, units 9.0 um) is set on the
extracted core, so that code 1 sits at 2.47 GHz at tt. Crossings of process, supply,
temperature and passives are recorded in `doc/crossings.md`; the review findings and what
covers each in `doc/design_review.rst`; design failures in `doc/failures.md`; the datasheet,
with the error budget and the recorded sweeps (100 mismatch samples, locking edges from -16
to -4 dBm, wake-up over 16 noise draws a corner, output duty, a phase-noise estimate), in
`doc/datasheet.md`.

Still open (signoff/pending): the model's agreement with the transistors (below), the tail
current over corners and mirror headroom at ss_cold (R12), the tail current 2 ns after EN
(R11), and the buffer's duty at ss.

Wall time of that run: 20 min 54 s on 8 cores (`make test` 1253 s: the lewlock spec check
836 s, its faults 322 s). A repeat on a clean clone of 67144ec (the same benches, one helper of
the lock bench tidied) gave the same figures and verdicts in 22 min 28 s. A lock corner is 17 ngspice runs, two at once (LOCK_JOBS): about
11 minutes beside the other benches; a mismatch sample about 5 minutes; the model bench
3.3 minutes (28 runs, four at once); an extracted start-up run about 5 minutes a corner. The
earlier full runs took 36-38 minutes, over CI's 30, until the lock bench's seed noise stopped
setting a breakpoint every 5 ps (doc/failures.md, Benches and flow).

## Model

`model/lewlock_ilfd.sv` is a timed real-number SystemVerilog model of the analog part (core,
tank, injection, tail, buffer) for chip simulations in Icarus 13 (`-g2012`), driven by the
control logic's outputs (ENA, ENB, BOOST, SW0-2, SWB0-2) with the injection as two reals
(frequency, peak open-circuit differential amplitude). It integrates with a fixed 1 ps step:
Adler's equation in theta = 2 psi (psi the output's phase against half the input, as the lock
measurement takes it), d(theta)/dt = 2 * 2 pi [(f_inj/2 - f0) - (f_inj/2) H sin(theta)], with
f0 per code and H(a) = H0 + H1 a; after ENA rises the tank amplitude holds its seed for T_BIAS
and then grows as da/dt = (a / TAU) (1 - (a / A_TANK)^2); the outputs are raised cosines of the
fitted swing, and `locked` is 1 while |d(theta)/dt| is within the lock measurement's drift
limit and the swing above its floor. A control pattern that is not a thermometer code with its
complement (SW[k+1] -> SW[k], SWB = !SW), an unknown enable, or an injection input that is not a
number, held longer than 300 ps, is reported by `$error` and drives OUTP/OUTN to 'x. Its
parameters are `model/lewlock_params.svh`, written by the model bench (`make model-params`).

The model bench (`benches/model.py`, sign-off bench `model`, tt only) takes f0 per code from the
code pick's runs, H from locked-phase pairs at -13 and -7 dBm (H = D / sin((theta+ - theta-) /
2) at f = 2 f0 / (1 -+ D)), the wake-up constants from the same four EN-rise runs, finds the
model's own -10 dBm range by running it in Icarus (`model/tb_width.sv`), and bisects the
transistors' -10 dBm edges to 0.15 % (never a parameter of the model). Runs: `make
model-params` (the bench standalone; tt, core as extracted, control logic as routed cells,
2026-12-23 01:41 UTC, two ngspice runs at once beside `make main`), which wrote the committed
parameters, and the model bench inside the sign-off run above (four at once):

| figure | make model-params | sign-off run | row |
|---|---|---|---|
| f0, codes 0-3 | 2.5872 / 2.4720 / 2.3668 / 2.2674 GHz | the same | - |
| H at -13 / -7 dBm (code 1, D 7.0 / 11.3 %) | 7.518 / 12.256 % | the same | - |
| H line: H0, H1 | 2.757 %, 23.762 % per V | the same | - |
| H at -10 dBm (the line) | 9.48 % | 9.48 % | model_halfwidth >= 6 %: met |
| T_BIAS, TAU, seed, final tank amplitude | 1.267 ns, 0.153 ns, 0.488 mV, 0.423 V | the same | - |
| output swing AMP_VPP | 3.776 V | the same | - |
| model's -10 dBm range (Icarus) | 4.5157-5.4620 GHz, 946.3 MHz | the same | - |
| transistors' -10 dBm edges (bisected, 30 ns trials) | 4.3302-5.4790 GHz, 1148.9 MHz | 4.3347-5.4771 GHz, 1142.4 MHz | - |
| width_error_pct | 17.6 % | 17.2 % | model_agreement <= 15 %: missed (signoff/pending) |

The two bisections differ within their 0.15 % brackets: with two or four trials a round they
end on different points. The model reads the width 17-18 % narrow: this divider's locked tank
phase is close to linear in frequency rather than Adler's sine, and its range reaches 12.4 %
below 2 f0 but 10.8 % above, so no sine-law pair about 2 f0 sees the far (lower) edge. Three
pair placements were tried (21.9, 19.1 and 17.4 % at tt; the phase scan and the attempts:
`doc/failures.md`, Model). The standalone bench made 24 ngspice runs in 5.3 min of wall time,
the sign-off one 28 in 3.3 min. Under the planted fault `inj_gate_r_vdd` (the PMOS injection
gate resistor returned to VDD) the sign-off run's copy found its pair runs unlocked, no H line,
and printed h_pct = 0.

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
| IREF | in | 20 uA sourced into the pin, returned to VSS while EN = 1; no current with EN = 0 (the pin rises to the source's compliance) |
| EN | in | 1 run; 0 power-down with both outputs at VSS |
| CODE0, CODE1 | in | tank code, 0 = highest frequency |
| OUTP, OUTN | out | CMOS, 50 fF per side |
| TP, TN | probe | tank nodes, brought out of the top subcircuit for the benches' probes and seed noise only |

## Commands

    make main     # the whole divider, core as extracted (LEWLOCK_CORNER=tt|ss_cold|ff_hot,
                  # default tt): code pick, wake-up at both band edges, locked at 4.88 GHz
    make test     # build from source, pytest, then `signoff run` on each configuration in signoff/
    make model-params  # the model bench standalone at tt, extracted core: rewrites
                       # model/lewlock_params.svh (about 24 ngspice runs, MODEL_JOBS at once, <= 4)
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
bisected to 0.15 %, against the three-phase margin), and
`python3 benches/design/at_corner.py [--extracted] CORNER DECK` (any plain deck at a corner or
crossing; `make models crossing-models` writes the model headers).
Model: `make model` compiles the model and its width bench (part of `make all`), `make
model-width` prints the committed model's -10 dBm range for code 1 (MODEL_CODE, MODEL_A_V).
Recorded sweeps (long, not in CI; CSVs in results/, each naming its target, script, commit,
date, corner and netlist in its first lines): `make sweep-mismatch` (100 mismatch samples at
tt), `make sweep-edges` (locking edges against injection power), `make sweep-wake` (wake-up
over 16 noise draws per corner), `make sweep-duty` (output duty per corner), `make budget`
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
(core.spice), the top (lewlock.spice, its body lewlock_body.spice) and the coil model;
`layout/` the core's Magic script, the picture script and the per-net capacitance script;
`rtl/` control logic and the converter of its routed netlist (cdl2spice.py); `flow/` the
stock flow's script, configuration, constraints, chain hook and report; `model/` the timed
model, its parameters and its width bench; `benches/` (startup.sp, pd.sp, core_dc.sp, lock.py, lockfit.py, logic.py with logic/,
model.py, modelfit.py, design/); `signoff/` (lewlock.toml and core.toml with their locked limits,
pending); `tests/` (cases/, faults/); `doc/` (review table, crossings, failure notes, layout
picture).
