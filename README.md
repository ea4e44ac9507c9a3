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
every row runs on its capacitance-only extraction. The buffer and the logic stay schematic. The
timed model (`model/`) is built, fitted at tt, and misses the model-agreement row (below). The
logic's bench and flow, and the datasheet are not built yet (signoff/pending).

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
buffer and the logic schematic. The run: `.ci/run` on a clean clone, 2026-12-22 (`signoff run
signoff/lewlock.toml` and `signoff/core.toml` inside it; SIGNOFF OPEN, every open item in
signoff/pending).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| lock, one code covers 4.76 / 4.88 / 5.00 GHz at -10 dBm | 1 (code 1) | 1 (code 2) | 1 (code 1) | 1 |
| half-width H of the kept code (three locked phases) | 8.72 % | 7.42 % | 9.27 % | >= 6 % (project row) |
| worse-edge lock margin `margin_pct` | 6.03 % | 4.19 % | 5.95 % | >= 1.0 % (project row) |
| centre of the kept code (fit) | 4.900 GHz | 4.850 GHz | 4.848 GHz | - |
| wake-up at 4.76 / 5.00 GHz, worst of three noise draws | 6.0 / 5.9 ns | 6.3 / 8.2 ns | 5.3 / 5.3 ns | <= 20 ns |
| output swing, differential | 3815 mVpp | 3174 mVpp | 3955 mVpp | >= 600 mVpp |
| supply power, locked at 4.88 GHz | 5.59 mW | 3.66 mW | 7.68 mW | <= 9 mW (tt) |
| lock at -16 dBm, 4.82 / 4.89 / 4.96 GHz | 1 | 0 | 1 | 1 (stretch, missed at ss_cold) |
| free-running f0, codes 0-3 (GHz) | 2.587 / 2.472 / 2.367 / 2.267 | 2.578 / 2.454 / 2.336 / 2.225 | 2.567 / 2.471 / 2.378 / 2.293 | windows of the limits |
| code steps | 4.66 / 4.44 / 4.38 % | 5.03 / 5.08 / 5.00 % | 3.87 / 3.95 / 3.71 % | 3.0-6.0 % (project rows) |
| stress_v (largest voltage across a device) | 1.817 V | 1.731 V | 1.898 V | <= 1.95 V (project row) |
| power-down, VDD / VDD plus IREF | - | - | 0.090 / 0.090 uA | <= 2 uA (ff_hot) |
| outputs' highest level, EN low, injection on | 0.001 mV | 0.001 mV | 0.004 mV | <= 50 mV (project row) |
| tail current of the core alone | 1.836 mA | 1.233 mA | 2.179 mA | 1.8 mA +-15 % (project row; missed at ss_cold and ff_hot, signoff/pending) |

Mismatch, eight fixed-seed samples at tt (same run): all lock with code 1; H 8.08-9.39 %,
margin_pct 5.12-6.31 %, wake-up 5.60-6.44 ns (4.76 GHz) and 5.51-6.31 ns (5.00 GHz), one
noise draw each. The drawn core: DRC 0 (Magic full rules and KLayout's deck), LVS match
(netgen), and both planted faults caught (a missing via on a cross-pair gate by LVS; a bank
unit on the wrong thermometer bit by the step rows).

The schematic runs about 5-7 % higher in frequency than the extraction (`LEWLOCK_SCHEMATIC=1`,
`signoff sim ... --schematic`); the capacitor bank (Cp 6.0 um, units 9.0 um) is set on the
extracted core, so that code 1 sits at 2.47 GHz at tt. Crossings of process, supply,
temperature and passives are recorded in `doc/crossings.md`; the review findings and what
covers each in `doc/design_review.rst`; design failures in `doc/failures.md`.

Still open (signoff/pending): the tail current over corners and mirror headroom at ss_cold
(R12), the tail current 2 ns after EN (R11), the buffer's duty at ss, the model's agreement
with the transistors (below), and the parts not built yet (logic bench and flow, datasheet,
the planted logic fault).

Wall time: `.ci/run` on the clean clone took 23 min 49 s on 8 cores (the lewlock spec check
1283 s); one extracted lock corner about 18 minutes (13 runs of 41 ns, about 80 s each), a
mismatch sample about half of that; an extracted start-up run about 2 minutes a corner.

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
transistors' -10 dBm edges to 0.15 % (never a parameter of the model). Run: `signoff sim
signoff/lewlock.toml model --corner tt`, core as extracted, 2026-12-22 (at most 3 ngspice runs
at once; the same figures as `make model-params` standalone the same day, which wrote the
committed parameters with 40 ns edge trials, since cut to 30 ns with the same verdicts):

| figure | value | row |
|---|---|---|
| f0, codes 0-3 | 2.5878 / 2.4731 / 2.3675 / 2.2681 GHz | - |
| H at -13 / -7 dBm (code 1, D 5.5 / 8.5 %) | 7.171 / 11.440 % | - |
| H line: H0, H1 | 2.881 %, 21.411 % per V | - |
| H at -10 dBm (the line) | 8.94 % | model_halfwidth >= 6 %: met |
| T_BIAS, TAU, seed, final tank amplitude | 1.270 ns, 0.143 ns, 0.667 mV, 0.465 V | - |
| output swing AMP_VPP | 3.792 V | - |
| model's -10 dBm range (Icarus) | 4.5403-5.4318 GHz, 891.5 MHz | - |
| transistors' -10 dBm edges (bisected, 30 ns trials) | 4.3340-5.4760 GHz, 1141.9 MHz | - |
| width_error_pct | 21.9 % | model_agreement <= 15 %: missed (signoff/pending) |

The model reads the width 22 % narrow: this divider's locked tank phase is close to linear in
frequency rather than Adler's sine, and its range reaches 12.4 % below 2 f0 but 10.7 % above, so
no sine-law pair about 2 f0 sees the far (lower) edge (a phase scan and what was tried:
`doc/failures.md`). The bench made 25 ngspice runs in 12.3 min of wall time and 29.5 min of CPU
(user time of the `signoff sim` command; 3 runs at once, on a machine shared with other runs;
at 4 at once alone it was not timed). Under the planted fault `inj_gate_r_vdd` (the PMOS
injection gate resistor returned to VDD) the same bench, standalone on a patched copy (tt,
extracted, 2026-12-22), found three of its four pair runs unlocked, no H line, and printed
h_pct = 0.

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
                       # model/lewlock_params.svh (about 25 ngspice runs, MODEL_JOBS at once, <= 4)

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

## Tools

ngspice 45, xschem (netlists the leaves), Magic (draws the core with the kit's device
generators), Netgen and KLayout (LVS and DRC through sign-off; KLayout draws the layout
picture), Yosys with read_slang (synthesises rtl/lewlock_ctrl.sv to sky130_fd_sc_hd), Icarus
Verilog 13 (the model and its tests), Python 3
with numpy and pytest, GNU make and patch, the sky130A kit under $PDK_ROOT, and `signoff`, the
project's sign-off tool: only SIGNOFF PASS, the last line of `signoff run`, is signed off.
SIGNOFF OPEN means that all that failed stands in signoff/pending.

## Layout of the repository

`xschem/` leaves (negres, capbank, inj, tail, buf); `spice/` the core over its leaves
(core.spice), the top (lewlock.spice, its body lewlock_body.spice) and the coil model;
`layout/` the core's Magic script, the picture script and the per-net capacitance script;
`rtl/` control logic and its synthesis script; `model/` the timed model, its parameters and its
width bench; `benches/` (startup.sp, pd.sp, core_dc.sp, lock.py, lockfit.py, model.py,
modelfit.py, design/); `signoff/` (lewlock.toml and core.toml with their locked limits,
pending); `tests/` (cases/, faults/); `doc/` (review table, crossings, failure notes, layout
picture).
