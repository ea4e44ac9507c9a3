# lewlock-divider datasheet

Divide-by-2 injection-locked frequency divider on SKY130 (sky130A): 4.76-5.00 GHz in, -10 dBm
from 100 Ohm differential, CMOS differential 2.38-2.50 GHz out into 50 fF a side, locked within
20 ns of EN. Every figure below names the run that made it and its netlist: *extracted* (the
core's capacitance-only extraction by sign-off, the buffer schematic, the logic as routed kit
cells, the coils a SPICE model), *schematic* (the core's schematic) or *model* (the timed
real-number model, model/lewlock_ilfd.sv, with its tables from block runs at tt). Nothing here is signed off: sign-off
ends SIGNOFF OPEN, with what is unmet in signoff/pending; only SIGNOFF PASS would be.

## 1. Error budget: the centre frequency

The tank's free-running frequency f0 of each code moves with process, supply, temperature and
the layout's capacitance. The divider copes in two steps: the code pick (one of four codes,
3.7-5.1 % apart at the three corners in the run below) brings a centre near 4.88 GHz, and the
injection locks what is left as long as it lies inside the locking half-width H (7.4-9.3 % of
the centre over the corners, three-phase fit of the kept code, sign-off run [S] of section 5)
minus the band's own half-width (4.76-5.00 GHz is +-2.46 % about 4.88 GHz).

Run: `SWEEP_SLOTS=2 make -o build/model/tb_width.vvp budget` (benches/sweeps/budget.py,
results/centre_budget.csv), 2026-12-23 06:05-07:14 UTC, 69 min of wall time, at most two ngspice
runs at once, on the uncommitted tree on top of commit d8ee2a2 (the CSV's commit line): the
start-up bench with its code pins at the corner's supply (R28 in doc/design_review.rst; the rest
of what the budget reads, benches/design/at_corner.py, benches/sweeps/budget.py and sweeplib.py,
the run helper of benches/lock.py and the circuit's sources, as committed). `-o` kept make from
recompiling the timed model, which the budget does not read. The start-up bench
benches/startup.sp runs one factor at a time about tt (tt transistors, nominal res/cap, 1.8 V,
27 C), each case's model header written by the Makefile and the deck rewritten for it by
benches/design/at_corner.py. Netlist: the core's capacitance-only extraction (the schematic core
in the extraction case), the buffer schematic, the control logic as its routed kit cells at
transistor level (build/ctrl/lewlock_ctrl.spice; the CSV's netlist line, a fixed text of the
script at the time, still calls the logic schematic). This run replaces the budget of 2026-12-22 (commit
00959ec), made while the logic was still a Yosys netlist: no f0 moved by more than 0.11 %
between the two (ss_cold, code 3).

Shift of each code's f0 against the same code at tt, extracted (reference f0, codes 0-3:
2.5872 / 2.4718 / 2.3667 / 2.2673 GHz).

| factor | case | code 0 | code 1 | code 2 | code 3 |
|---|---|---|---|---|---|
| process, as the kit pairs it | ss, res/cap high, 1.8 V, 27 C | -1.30 % | -1.78 % | -2.28 % | -2.78 % |
| | ff, res/cap low, 1.8 V, 27 C | +1.34 % | +1.84 % | +2.24 % | +2.77 % |
| of it: transistors alone | ss, res/cap nominal | +0.25 % | +0.30 % | +0.32 % | +0.32 % |
| | ff, res/cap nominal | -0.14 % | -0.21 % | -0.27 % | -0.28 % |
| of it: passives alone (MIM, poly) | tt, res/cap high | -1.54 % | -2.07 % | -2.58 % | -3.07 % |
| | tt, res/cap low | +1.49 % | +2.04 % | +2.54 % | +3.08 % |
| supply | 1.71 V, tt, 27 C | +0.07 % | +0.10 % | +0.10 % | +0.09 % |
| | 1.89 V, tt, 27 C | -0.06 % | -0.06 % | -0.08 % | -0.07 % |
| temperature | -40 C, tt, 1.8 V | +1.67 % | +1.56 % | +1.43 % | +1.29 % |
| | 85 C, tt, 1.8 V | -1.64 % | -1.45 % | -1.35 % | -1.22 % |
| extraction | schematic against extracted, tt | +8.66 % | +7.89 % | +6.60 % | +5.51 % |
| all together (sign-off corners) | ss_cold (ss, high, -40 C, 1.71 V) | -0.33 % | -0.70 % | -1.30 % | -1.99 % |
| | ff_hot (ff, low, 85 C, 1.89 V) | -0.76 % | -0.01 % | +0.48 % | +1.14 % |
| **set against** | code step (this run: tt, ss_cold, ff_hot cases) | 3.7-5.1 % | | | |
| | locking half-width H of the kept code (corners, [S]) | 7.4-9.3 % | | | |

Check against the sign-off run [S]: the tt case's f0 and steps (2.5872 / 2.4718 / 2.3667 /
2.2673 GHz; 4.67 / 4.44 / 4.38 %) and the ff_hot case's (2.5675 / 2.4716 / 2.3781 / 2.2931 GHz;
3.88 / 3.93 / 3.71 %) equal that run's start-up figures to their printed digits. The ss_cold
case differs from it in code 2 only: 2.3359 GHz against 2.333 GHz, steps 5.06 / 5.08 / 5.11 %
against 5.06 / 5.20 / 4.98 %, since [S] drove the code pins at 1.8 V above the 1.71 V supply;
the start-up bench with the pins at 1.8 V on this run's netlist gives 2.3331 GHz again (R28).

Reading the budget:
- **Passives** dominate process: the MIM capacitance corner moves f0 by +-1.5 to 3.1 %, more
  for the higher codes (more MIM in the tank). The transistors' corner alone moves f0 by 0.3 %
  at most, in the opposite sense to the passives that the kit pairs with it.
- **Temperature** is the next term (+-1.2 to 1.7 % over -40 to 85 C); **supply** is negligible
  (0.1 %).
- Stacked by magnitude, each factor at its worse side (passives, transistors, temperature and
  supply apart), they give up to 4.8 % (code 3: +4.79 / -4.64 %), about one code step; with
  the process as the kit pairs it, 4.2 %. The sign-off corners see 2.0 % at most, since the
  kit pairs cold with high capacitance and hot with low (the two terms cancel in part).
- **Extraction** is the largest single term, 5.5-8.7 %, more than a code step: the core's
  wiring and device capacitance on the tank nodes (about 70 fF on each, `make netcap`). The
  capacitor bank was sized on the extracted core for that reason (doc/failures.md); a design
  centred on its schematic would sit one and a half to two codes high.
- **Against the lock**: after the code pick, the kept code's centre lies within half a code
  step (at most 2.6 %) of 4.88 GHz, and the band adds +-2.46 %: 5.0 % of H is used at worst,
  which leaves at least 2.4 % at the narrowest corner (H 7.4 % at ss_cold). The sign-off run's
  worse-edge margins are 4.3-6.2 % (section 5; at ss_cold the three-phase fit over-reads the
  upper edge, R32). One fixed code for all corners would have to carry the stacked 4.8 % plus
  the band, 7.3 %, plus the centre's own offset from 4.88 GHz: about H at ss_cold; this is why
  the code is picked per corner.
- The locked centre is not 2 f0: injection pulls it (at tt, code 1: fc 4.885 GHz from the
  three-phase fit against 2 f0 = 4.944 GHz, -1.2 %; section 5).


## 2. The design

Five blocks and the control logic; the core (negative resistance, capacitor bank, injection
pairs and bias, tail) is drawn in Magic (layout/core.tcl, 174.8 x 244.6 um), the buffer and
the logic are schematic.

![layout of the core](core_layout.png)

- **Coupled dual tank** (spice/coils.spice, model; capbank, drawn). Primary L1 = 10 nH across
  TP-TN, secondary L2 = 8 nH with its centre tap on VSS (the secondary's DC path), k = 0.7,
  each coil Q = 8 at 2.44 GHz (series and shunt loss). A fixed MIM Cp (two 4.2 x 4.19 um
  halves, anti-parallel: one half's top plate on TP, the other's on TN, 75.9 fF) on the primary
  keeps the upper mode from winning; the secondary carries three equal units, each two MIMs in
  series through a 25 um NMOS switch, each MIM two anti-parallel 6.32 x 6.31 um halves
  (168 fF), so the two tank sides and the two secondary sides load alike (R20), whose off nodes sit at VDD/2
  through 20 kOhm resistor pairs, so that the secondary's swing cannot turn an off switch on.
  A thermometer code adds units: code 0 is the highest frequency. The coils are not drawn
  (Magic extracts no inductance).
- **Negative-resistance core** (negres). Complementary cross-coupled pairs: NMOS lvt 40/0.15 um
  to VSS, PMOS lvt 70/0.35 um (8 fingers) to the tail node VT. The complementary pair doubles
  the conductance for the tail current and sets the tank's common mode near the NMOS Vgs.
- **Injection pairs and bias** (inj). Two series NMOS/PMOS pairs across TP-TN (NMOS lvt 20 um,
  PMOS lvt 120 um), their gates AC-coupled to INJP (CCN, 0.8 pF, to the NMOS gates) and INJN
  (CCP, 0.6 pF, to the PMOS gates); a 0.17 pF dummy MIM from INJP to VSS (CBAL) loads INJP like
  INJN (R19: section 3). Each pair is drawn as two units interleaved about the cross pairs' axis
  (A B | cross pairs | B A) with dummies at the row ends, its bias diodes beside it. The gate
  bias is referred to the tank's common mode by replica diodes (VBN = V_CM + Vgs, VBP =
  V_CM - Vsg), so the pairs conduct at every corner; the injection NMOS sit in isolated p-wells
  with the body on their own source (no body effect). A boost copy of the replica (BOOST)
  charges the bias nodes after EN.
- **Tail** (tail). IREF (20 uA) into an NMOS diode whose source switch opens with EN = 0 (the
  pin then draws no current), a gated mirror to a PMOS diode, and the PMOS tail M16
  (320/0.25 um, 64 fingers, 1.8 mA at tt) with a 100 um poly filter resistor on its gate; IBN
  (90 uA by design) for the injection bias from a mirror on the same PMOS diode. For wake-up a BOOST one-shot sinks
  32 times the reference current into the PMOS diode and bypasses the filter resistor.
- **Output buffer** (buf, schematic). Per side: a MIM coupling capacitor from the tank node,
  a self-biased lvt inverter (feedback resistor through a transmission gate, hvt header), a
  second lvt stage, a standard-Vt stage and an output inverter (PMOS 15 um, NMOS 3 um) whose
  PMOS header and pull-down are driven by ENB, so the outputs sit at VSS with EN = 0.
- **Control logic** (rtl/lewlock_ctrl.sv, through the kit's stock ORFS flow to routed
  sky130_fd_sc_hd cells, written by OpenROAD as CDL, simulated
  at transistor level). ENA = EN, ENB = !EN, the thermometer SW[2:0] and its off-side drive
  SWB, and the BOOST one-shot from nine kit delay cells (2-6 ns after EN; buf_8 on BOOST).

## 3. Pins

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.71-1.89 V; one ground (the substrate) |
| INJP, INJN | in | 100 Ohm differential source, AC-coupled inside; -10 dBm = 283 mV peak open-circuit; input admittance below |
| IREF | in | 20 uA sourced into the pin, returned to VSS while EN = 1; no current with EN = 0. The wake-up figures hold for 20 uA from a PMOS current mirror (W 8 / L 2 um) with no capacitance added on the pin, as the lock bench feeds it. Capacitance added on the pin slows wake-up, because while BOOST is high the boost copies the pin's fall after EN rises; with 1 pF on the pin the wake-up row fails (section 5b) |
| EN | in | 1 run; 0 power-down with both outputs at VSS. Raise EN only once VDD is within 1.71-1.89 V: with EN high while VDD ramps, the divider starts late: at ss_cold it locked more than 20 ns after a 1 ns ramp ended, and on a 100 ns ramp the BOOST pulse does not fire (section 5b) |
| CODE0, CODE1 | in | tank code, 0 = highest frequency |
| OUTP, OUTN | out | CMOS, 50 fF per side |
| TP, TN | probe | tank nodes, brought out for the benches' probes and seed noise only |

Input admittance of the injection pins at 4.88 GHz (benches/inj_port.sp, `make injport`: EN = 1
at the DC point, code 1, small signal, each pin with the other on AC ground; extracted core of
commit 0cb17c7, 2026-12-23). The project's row `inj_yratio` holds the ratio to at most 1.5.

| corner | Zin(INJP) (Ohm) | Zin(INJN) (Ohm) | \|Y\| INJP / INJN (mS) | ratio |
|---|---|---|---|---|
| tt | 15.3 - j111.1 | 33.3 - j109.4 | 8.92 / 8.75 | 1.02 |
| ss_cold | 13.2 - j102.8 | 39.8 - j122.4 | 9.65 / 7.77 | 1.24 |
| ff_hot | 18.0 - j120.0 | 34.9 - j112.6 | 8.24 / 8.49 | 1.03 |

The earlier port (coupling capacitors 0.5 / 1.3 pF, no dummy) read 2.99 / 10.78 mS at tt
(ratio 3.61) on the earlier drawn core.

## 4. Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.71-1.89 V (corners: 1.71 V at ss_cold, 1.8 V at tt, 1.89 V at ff_hot) |
| temperature | -40 to 85 C |
| process corners simulated | tt (27 C, 1.8 V); ss_cold (ss, res/cap high, -40 C, 1.71 V); ff_hot (ff, res/cap low, 85 C, 1.89 V); mismatch at tt |
| input | 4.76-5.00 GHz, -10 dBm available from 100 Ohm differential (stretch: 4.82-4.96 GHz at -16 dBm) |
| reference | 20 uA into IREF, compliance up to VDD, from a PMOS current mirror (W 8 / L 2 um) with no capacitance added on the pin: the source that the wake-up figures hold for. Capacitance added on the pin slows wake-up, because the boost copies the pin's fall after EN rises; with 1 pF on the pin the wake-up row fails (section 5b) |
| power-up | EN raised only once VDD is within 1.71-1.89 V; with EN high while VDD ramps, the divider starts late (section 5b) |
| load | 50 fF per output |
| code | set per corner; the codes of the results table (section 5): the lock bench of run [S] keeps code 0 at tt, code 1 at ss_cold, code 0 at ff_hot |

## 5. Results

One table, to be refreshed in place after each full sign-off run. Netlist: *ext* extracted core
(capacitance only; buffer schematic, logic as routed kit cells), *sch* schematic. Runs:
- **[S]** the last full sign-off, `.ci/run` on a clean clone of commit c75a918 (the core with
  the 7 um secondary tracks) with an empty HOME, 2026-12-23, 33 min 27 s (`signoff run
  signoff/core.toml` and `signoff/lewlock.toml`; exit 0; SIGNOFF OPEN core: 4 passed, open:
  spec (itail); SIGNOFF PASS lewlock: 2 passed), as in README.md;
- **[W]** `make sweep-wake` and **[D]** `make sweep-duty`, on the tree of c75a918 before its
  commit, 2026-12-23 (results/wake.csv, results/wake_mismatch_ss_cold.csv, results/duty.csv;
  each CSV's first lines name its commit and state);
- **[G]** diagnostic runs of the conditions behind the wake-up, power and stress figures,
  2026-12-24, on the circuit of commit 20939c1 (section 5b);
- runs of earlier drawings, not repeated on this one: **[B]** `make budget` (section 1, the
  tree on top of d8ee2a2); **[E]** `make sweep-edges` (92c973c with uncommitted changes, its
  trials judged on the output alone, before R23); **[M]** `make sweep-mismatch` and **[P]**
  `make pnoise` (commit 5c7975f); **[F]** the model bench standalone at tt, ss_cold and ff_hot
  (section 5a); **[X]** `make edges` at each corner with the code sign-off kept then (tt 1,
  ss_cold 2, ff_hot 1). [B], [E], [M], [P], [F] and [X] ran before commit 04b7b81 (coupling
  capacitors 0.5 / 1.3 pF, no dummy, MIMs one-sided, 4 um secondary tracks).

| figure | tt | ss_cold | ff_hot | limit | run, netlist |
|---|---|---|---|---|---|
| one code locks 4.76 / 4.88 / 5.00 GHz at -10 dBm (code kept) | 1 (code 0) | 1 (code 1) | 1 (code 0) | 1 | [S] ext |
| half-width H of the kept code, three locked phases | 8.29 % | 7.11 % | 8.57 % | >= 6 % (project row) | [S] ext |
| lock margin shown by runs: both edge trials 1 % beyond the band edges lock | 1.0 % | 1.0 % | 1.0 % | >= 1.0 % (project row) | [S] ext |
| the three-phase fit's centre / worse-edge margin (chooses the code; over-reads, no row) | 4.887 GHz / 5.84 % | 4.867 GHz / 4.27 % | 4.854 GHz / 5.39 % | - | [S] ext |
| locking edges of the kept code bisected (100 ns trials, output and tank): margins low / high | 8.94 / 9.56 % (code 1: 4.3346-5.4781 GHz) | 11.94 / 2.69 % (code 2: 4.1918-5.1344 GHz) | 8.56 / 9.06 % (code 1: 4.3524-5.4531 GHz) | - | [X] ext, earlier drawing |
| wake-up at 4.76 / 5.00 GHz, worst of three EN phases, against the output phase 40 ns after EN (section 5b) | 4.54 / 4.30 ns | 7.34 / 6.37 ns | 3.58 / 4.12 ns | <= 20 ns | [S] ext |
| wake-up at 4.76 / 5.00 GHz over 16 EN phases (all locked; the kept code), worst, against the output phase 40 ns after EN | 5.42 / 4.97 ns | 7.36 / 7.04 ns | 4.90 / 4.45 ns | <= 20 ns | [W] ext |
| wake-up with mismatch, 8 samples x 2 EN phases, code 1: worst 4.76 / 5.00 GHz | - | 11.75 ns, 16 of 16 locked / 12 of 16 locked (samples 3 and 7 not, signoff/pending) | - | <= 20 ns | [W] ext |
| output swing, differential | 3806 mVpp | 3061 mVpp | 3942 mVpp | >= 600 mVpp | [S] ext |
| supply power, locked at 4.88 GHz, read 30-40 ns after EN (at ss_cold the settled power is higher: section 5b) | 5.62 mW | 3.58 mW | 7.76 mW | <= 9 mW (tt) | [S] ext |
| lock at -16 dBm, 4.82 / 4.89 / 4.96 GHz, code picked on its own | 1 (code 0) | 1 (code 0; code 1 misses 4.96 GHz) | 1 (code 0) | 1 (stretch) | [S] ext |
| locking edges (static, from full amplitude), half-width: -16 / -10 / -4 dBm | 4.636-5.235 GHz, 6.07 % / 4.332-5.477 GHz, 11.67 % / 3.822-5.819 GHz, 20.7 % | not run | not run | - | [E] ext, earlier drawing |
| free-running f0, codes 0-3 (GHz) | 2.494 / 2.387 / 2.292 / 2.199 | 2.478 / 2.364 / 2.255 / 2.152 | 2.479 / 2.386 / 2.305 / 2.226 | windows | [S] ext |
| free-running f0, codes 0-3, schematic core (GHz) | 2.811 / 2.667 / 2.523 / 2.393 | not run | not run | windows | [B] sch, earlier drawing |
| code steps | 4.48 / 4.15 / 4.23 % | 4.82 / 4.81 / 4.82 % | 3.90 / 3.51 / 3.55 % | 3.0-6.0 % (project rows) | [S] ext |
| output duty OUTP / OUTN / differential, locked at 4.88 GHz | 49.6 / 49.6 / 50.0 % | 33.3 / 33.3 / 50.0 % | 53.9 / 53.9 / 50.0 % | 45-55 % (the buffer's own aim; no row) | [D] ext |
| stress: largest voltage between two terminals of the bank switches, the cross pairs and the injection devices, in the start-up bench's four free-running runs (the buffer, the tail and the logic not covered; the buffer's devices exceed 1.95 V at a 1.89 V supply: section 5b) | 1.813 V | 1.729 V | 1.908 V | <= 1.95 V (project row) | [S] ext |
| injection pins' admittance ratio at 4.88 GHz | 1.02 | 1.24 | 1.03 | <= 1.5 (project row) | [S] ext |
| power-down, VDD / VDD plus IREF | - | - | 0.068 / 0.068 uA | <= 2 uA (ff_hot) | [S] ext |
| outputs' highest level, EN low, injection on | 0.004 mV | 0.004 mV | 0.006 mV | <= 50 mV (project row) | [S] ext |
| tail current of the core alone | 1.836 mA | 1.233 mA | 2.179 mA | 1.8 mA +-15 % (project row; missed at ss_cold and ff_hot) | [S] ext |
| mismatch, 8 samples at tt: H / margin shown by runs / wake 4.76 / wake 5.00 GHz | 7.54-8.51 % / 1.0 % in every sample / 3.50-5.16 ns / 2.71-4.69 ns | - | - | as the rows above | [S] ext |
| mismatch, 100 samples at tt: band locked / H / margin / wake 4.76 / 5.00 GHz | 100 of 100 / 7.45-9.78 % / 3.71-6.58 % / 4.76-6.86 ns / 5.11-6.32 ns | - | - | as the rows above | [M] ext, earlier drawing |
| added phase noise at 2.44 GHz, locked, 100 kHz-10 MHz offset (estimate) | about -151.5 dBc/Hz (free-running: -105 dBc/Hz at 1 MHz) | not run | not run | - | [P] ext, earlier drawing |
| model's -10 dBm width / lower edge / upper edge against the transistors' (code 1) | 4.62 / 1.59 / 10.83 % | 6.70 / 16.55 / 29.95 % ([F], not held) | 0.81 / 10.99 / 9.37 % ([F], not held) | <= 15 % each at tt (project rows beside model_agreement) | [S] at tt; [F] earlier drawing |
| model's g1 at -10 dBm / linearised half-width g1 / (4 w C_s) | 2.485 mS / 8.72 % | 2.709 mS / 10.38 % ([F]) | 2.848 mS / 10.73 % ([F]) | >= 2.4 mS / >= 6 % at tt (project rows) | [S] at tt; [F] earlier drawing |
| logic bench failures / unknown outputs in reset / BOOST width slow-fast | 0 / 0 / 5.39-2.76 ns | - | - | 0 / 0 / 2-6 ns | [S] routed cells with SDF |
| stock flow: violations / worst slack slow / fast (5 % derate) | 0 / 1.871 / 2.042 ns | - | - | 0 / >= 0 / >= 0 | [S] |

## 5a. The timed model against the transistors

The model bench (benches/model.py) at each corner, standalone, on the extracted core with the
routed logic cells, 2026-12-23, on the tree of this change before it was committed (the tt run
wrote the committed model/lewlock_params.svh and lewlock_tables.svh; ss_cold and ff_hot were
run once, outside CI, and their parameters are not used). Each is code 1 (2 f0 nearest
4.88 GHz), the block runs' tables, the model's own -10 dBm range in Icarus, and the
transistors' -10 dBm edges bisected to 0.15 % with 30 ns trials judged on the output and the
tank. The errors are the rows' figures: the width against the transistors' width, each edge
against the transistors' half-width. The rows hold at tt (limit 15 % each); at ss_cold and
ff_hot they are recorded, not held.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistors' free-running f0, code 1 (code pick) | 2.4720 GHz | 2.4523 GHz | 2.4702 GHz |
| model's free-running f0, code 1 (the tables) / amplitude | 2.4449 GHz / 0.361 V | 2.4934 GHz / 0.374 V | 2.4767 GHz / 0.393 V |
| g1 at -10 dBm, C_s, linearised H = g1 / (4 w C_s) | 2.916 mS, 444.7 fF, 10.67 % | 2.709 mS, 416.5 fF, 10.38 % | 2.848 mS, 426.3 fF, 10.73 % |
| model's -10 dBm range (Icarus) | 4.3459-5.4371 GHz, 1091.1 MHz | 4.4866-5.6018 GHz, 1115.2 MHz | 4.4109-5.5033 GHz, 1092.3 MHz |
| transistors' -10 dBm edges (bisected) | 4.3338-5.4756 GHz, 1141.7 MHz | 4.4001-5.4453 GHz, 1045.2 MHz | 4.3504-5.4517 GHz, 1101.2 MHz |
| width_error_pct / edge_low_error_pct / edge_high_error_pct | 4.43 / 2.12 / 6.75 % | 6.70 / 16.55 / 29.95 % | 0.81 / 10.99 / 9.37 % |
| block runs: worst drift through the window / part left by the first-order fit in theta | 0.50 % / 16.2 % | 1.07 % / 12.2 % | 1.10 % / 14.5 % |
| bias delay T_BIAS / seed / output swing (one EN-rise run) | 1.216 ns / 0.385 mV / 3.805 Vpp | 1.887 ns / 0.456 mV / 3.176 Vpp | 1.036 ns / 0.458 mV / 3.948 Vpp |
| ngspice runs, wall time (3, 2, 2 at once on a shared machine) | 117, 24.6 min | 118, 23.6 min | 117, 23.6 min |

At tt the last locked and first unlocked trials were 4.3363 / 4.3314 GHz (lower edge) and
5.4733 / 5.4778 GHz (upper edge). Each was run again over 200 ns with the same judgement (the
bench's centre amplitude, 520.2 mV: `EDGE_CODE=1 EDGE_T_NS=200 EDGE_A_REF_MV=520.2
EDGE_CONFIRM=4.3363,4.3314,5.4733,5.4778 make edges`, 2026-12-23): 4.3363 GHz locked (tank 0.51 of the centre, spread 0.2 %), 4.3314 GHz not locked
(the output locks by 200 ns, but the tank holds 0.49 of the centre's amplitude, under the
half-amplitude floor; at 30 ns it still slipped), 5.4733 GHz locked (0.84, spread 0.3 %),
5.4778 GHz not locked (the output drifts 228 deg across the window). The verdicts stand; at the
lower edge a longer trial moves the reason from a slip to the amplitude floor.
At ss_cold the model's range sits high: its free-running f0 is 1.7 % above the transistors'
(1.1 % below at tt), so both edges move up, the upper one by 30 % of the half-width
(doc/failures.md, Model). Icarus runs the model at 13.7 us of CPU a 1 ps step against the Adler
model's 10.4 us, both in the width bench side by side on the same loaded machine (1.32 times).

## 5b. Conditions behind the figures

The wake-up and supply-power figures of section 5 come from the lock bench's EN-rise runs and
hold for its conditions: VDD at its level before EN rises (at 1 ns, a 50 ps edge); IREF fed
20 uA by a PMOS current mirror (two pfet_01v8, W 8 / L 2 um, on a supply of their own at VDD)
with no capacitance added on the pin; -10 dBm from 100 Ohm differential; 50 fF per output. Each
run lasts 40 ns after EN. The supply power is the mean over 30-40 ns after EN. The wake-up time
is taken against the output phase that the fit over the run's last 32 output cycles gives, the
phase 40 ns after EN, not a settled one. The wake sweep [W] reads its runs the same way.

Run [G], 2026-12-24: copies of the lock bench's EN-rise run with one condition changed and a
longer run, each with one noise draw and the bench's EN phase 0 unless named, saving the tail
gate TG and BOOST. The netlist is the core's capacitance-only extraction, the buffer schematic
and the logic as routed cells, on the circuit of commit 20939c1 (model headers of `make models`;
ss, res/cap high, -40 C, 1.89 V from the same rule). They are not committed benches and did not
run in sign-off. Phases are against the phase that the same fit gives at the end of the longer
run (the settled phase).

| case | condition | what the run shows |
|---|---|---|
| capacitance on IREF | ff_hot, 5.00 GHz, code 0, 1 pF from IREF to VSS, 100 ns after EN | IREF at 1.16 V 5 ns after EN, settling to 0.84 V; TG down to 0.50 V 2 ns after EN (0.81 V without the capacitor, 0.90 V settled), 0.78 V at 100 ns. The output phase is 10.9 deg off at 20 ns, 17.1 deg at 30 ns, last more than 10 deg off at 63.5 ns, so the wake-up row fails, and it still drifts 2.95 deg across the last 32 cycles at 100 ns. Supply 14.1 mW at 30-40 ns (7.79 mW without). Read as the lock bench reads it (against its phase 40 ns after EN), the same run gives 17.1 ns, a pass. Without the capacitor: 3.26 ns |
| | tt, 4.76 GHz, code 0, 1 pF, 100 ns | 12.1 ns (5.37 ns without): slower, within 20 ns in this run |
| EN high during power-up | VDD and the mirror's supply ramp from 0 in 1 ns, EN tied to VDD (and, a second run, EN at its level from t = 0), code 0, 4.88 GHz, -10 dBm; times from the ramp's end | BOOST fires (tt 1.0-3.9 ns, ss_cold 2.1-4.3 ns). Locked 14.4 ns after the ramp at tt, 21.9 ns at ss_cold (20.7 ns with code 1, the code kept there): past 20 ns at ss_cold |
| | the same with a 100 ns ramp, EN tied to VDD | BOOST never fires (the delay chain follows the supply), so TG follows PG through R1 alone: 100 ns after the ramp the tank holds 1.7 mVpp at ss_cold (not started) and 419 mVpp at tt (starting, not locked) |
| supply power at ss_cold | code 1, 4.88 GHz, 150 ns after EN | 3.63 mW at 30-40 ns, 3.89 mW at 90-100 ns, 4.00 mW at 140-150 ns, still rising. Locked from the DC point (EN high at the DC point, the bench's 7 mA kick, 40 ns): 4.30 mW, 20 % over [S]'s 3.58 mW. At tt the same DC-point run (code 0) gives 5.92 mW against [S]'s 5.62 mW |
| wake-up against the settled phase, ss_cold | code 1, 4.76 and 5.00 GHz, the bench's EN phases 0-2, 120 ns after EN | the phase 40 ns after EN lies 2.0-2.3 deg from the phase at 120 ns; the worst wake-up is 6.77 / 7.30 ns against the settled phase and 6.92 / 7.30 ns against the 40 ns phase in the same runs (these draws, not [S]'s: 7.34 / 6.37 ns there) |
| the buffer's device voltages | 40 ns EN-rise run, locked at 4.88 GHz; the largest voltage between two terminals of every buffer device, while EN rises (first 10 ns) / locked (last 10 ns) | ff_hot (1.89 V, code 0): 2.024 / 1.982 V; ss, res/cap high, -40 C, 1.89 V (code 1): 2.047 / 1.959 V; tt: 1.915 / 1.869 V. The highest are the standard-Vt output stage (the driver NMOS, the EN pull-down and the ENB header): the output overshoots the rail |

## 6. Curves

- Locking edges against injection power, tt, code 1 (sweep-edges):
  ![lock range](lock_range.png)
  These are static edges: 100 ns runs started at full amplitude with injection from t = 0,
  bisected to 0.15 % of f (results/edges_tt.csv, -16 to -4 dBm, complete; its trials were
  judged on the output alone, before the tank check of R23, and the sweep was not run again:
  at -10 dBm, tt, make edges with the tank check gives 4.3346-5.4781 GHz against its
  4.332-5.477 GHz). The half-width grows
  nearly in proportion to the injection amplitude (4.28 % per 100 mV of differential
  open-circuit amplitude at -16 dBm, 3.67 % at -4 dBm): 6.07 % at -16 dBm (4.636-5.235 GHz),
  11.67 % at -10 dBm (4.332-5.477 GHz), 20.7 % at -4 dBm (3.822-5.819 GHz). At -10 dBm it is
  1.33 times the three-phase H of the EN-rise runs (8.75 %, the bar in the plot, from the lock
  bench's runs as make pnoise made them): the lock rows, which need the wake-up done within
  40 ns, judge the narrower figure. At -16 dBm the static range covers the stretch band
  4.82-4.96 GHz with 3.8 % to spare on the low side and 5.5 % on the high side.
- Wake-up: the output phase against time after EN, one noise draw at each corner and band
  edge (the earlier sweep over 16 noise draws, commit 5c7975f, EN at 1 ns; not redrawn):
  ![wake-up phase](wake_phase.png)
  The sweep now steps EN over one output period, 16 phases per band edge (results/wake.csv,
  2026-12-23, complete, on the tree of c75a918 before its commit, the 7 um secondary tracks;
  all 96 locked, codes 0 / 1 / 0 at tt / ss_cold / ff_hot): worst 5.42 / 4.97 ns at 4.76 /
  5.00 GHz at tt, 7.36 / 7.04 ns at ss_cold, 4.90 / 4.45 ns at ff_hot, the wake time taken at
  the first crossing after the last out-of-band one. The output period spans two input
  periods, so phases k and k + 8 meet the injection alike: eight distinct injection phases.
  The worst, 7.36 ns (ss_cold, 4.76 GHz), is 37 % of the specification's 20 ns. Wake-up with
  mismatch at ss_cold, eight samples, two EN phases each, code 1 (results/wake_mismatch_ss_cold.csv,
  same tree, complete): at 4.76 GHz all 16 runs locked, worst 11.75 ns; at 5.00 GHz samples 3
  and 7 are not locked in either phase (12 of 16; signoff/pending review_R27_wake_mc_ss_cold).
- The output locked at 4.88 GHz, tt (sweep-duty's run of commit 5c7975f; not redrawn, as
  doc/plots.py needs matplotlib, which this machine's Python lacks):
  ![output waveform](output_waveform.png)
- H and the worse-edge margin over the mismatch samples (sweep-mismatch):
  ![mismatch](mismatch.png)
  100 of 100 samples lock the band with code 1 (results/mismatch_tt.csv, complete). Median
  (standard deviation) over them: H 8.67 % (0.38), worse-edge margin 5.99 % (0.44), fc
  4.886 GHz (0.020), free-running f0 of code 1 2.471 GHz (0.011), supply 5.65 mW (0.39),
  wake-up 5.92 / 5.91 ns at 4.76 / 5.00 GHz (0.28 / 0.22; at most 6.86 / 6.32 ns). The worst
  sample, 81 (H 7.45 %, fc 4.952 GHz, margin 3.71 % on the low edge), is still well above the
  project rows (H >= 6 %, margin >= 1 %).

`make plots` (doc/plots.py, matplotlib) draws them from results/ and from the sweeps' run
folders in build/sweeps/ (the phase traces and the waveform are not committed).

## 7. Phase noise added by the divider (an estimate)

This is an **estimate**, not a phase-noise simulation: no periodic-steady-state noise analysis
was run. `make pnoise` (benches/sweeps/pnoise.py, results/phase_noise.csv, tt, code 1,
extracted core, 2026-12-23, commit 5c7975f) makes it from four pieces, each from its own run:

| quantity | value | from |
|---|---|---|
| tank noise current i_n, input-referred across TP-TN at f0 | 15.4 pA/sqrt(Hz) | `.noise` at the DC point (as lock.tank_noise reads it), f0 = 2.472 GHz |
| effective tank capacitance C | 0.46 pF | AC admittance across TP-TN at the DC point: C = (dB/dw)/2 at its zero (2.350 GHz) |
| tank amplitude A, locked at 4.88 GHz | 0.479 V peak, differential | the lock bench's EN-rise run, last 5 ns |
| fc, H (three-phase fit) | 4.885 GHz, 8.75 % | the lock bench's runs at 4.76 / 4.88 / 5.00 GHz |

Free-running (Leeson's form without flicker noise, the same as Hajimiri's with an rms
impulse-sensitivity of 1/sqrt(2)): L_free(df) = i_n^2 |Z(df)|^2 / A^2 with |Z(df)| =
1 / (2 C 2 pi df): **-105 dBc/Hz at 1 MHz** (-20 dB a decade).

Locked: Adler's equation for the output phase, linearised about the locked phase theta,
high-passes the divider's own phase noise at f_p = H (fc/2) cos(theta), the lock half-range at
the output (204 / 214 / 206 MHz at 4.76 / 4.88 / 5.00 GHz). Below f_p the added noise is flat:
L_added = L_free(df) df^2 / (df^2 + f_p^2), **about -151.5 dBc/Hz from 100 kHz to 10 MHz**
(-151.3 to -151.7 dBc/Hz over the band). The injected phase noise is tracked inside f_p and
reaches the output 6.02 dB lower (division by 2): a VCO at -110 dBc/Hz at 1 MHz gives
-116 dBc/Hz at the output, some 35 dB above what the divider adds.

What the estimate leaves out: the noise's rise while the devices switch (the DC point's density
is the small-signal one; the cyclostationary noise of the running core can be several dB
higher), flicker noise (its upconverted 1/f^3 part is high-passed to 1/f below f_p), the
output buffer's own noise and jitter (a CMOS chain of four stages, not estimated), the
amplitude-to-phase conversion of the buffer, and the supply and reference noise. The AC
resonance at the DC point (2.350 GHz) lies 5 % below the free-running frequency (2.472 GHz):
C is read where the small-signal tank resonates, not at the large-signal frequency.


## 8. Recorded sweeps

| make target | script | CSV | what |
|---|---|---|---|
| `make sweep-mismatch` | benches/sweeps/mismatch.py | results/mismatch_tt.csv | 100 mismatch samples at tt, code 1 (earlier drawing): locked and wake-up at 4.76 / 4.88 / 5.00 GHz, three-phase fc, H, margins (complete, 58 min) |
| `make sweep-edges` | benches/sweeps/edges_power.py | results/edges_tt.csv | bisected locking edges, -16 to -4 dBm, tt, code 1 (earlier drawing; complete, 31 min) |
| `make sweep-wake` | benches/sweeps/wake.py | results/wake.csv, results/wake_mismatch_ss_cold.csv | wake-up over 16 EN phases, both band edges, three corners; 8 mismatch samples at ss_cold, two EN phases each (this drawing; complete, 22 min at five slots) |
| `make sweep-duty` | benches/sweeps/duty.py | results/duty.csv | output duty at three corners, locked at 4.88 GHz (this drawing; complete, 1 min) |
| `make budget` | benches/sweeps/budget.py | results/centre_budget.csv | start-up f0 one factor at a time (section 1; complete, 69 min) |
| `make pnoise` | benches/sweeps/pnoise.py | results/phase_noise.csv | the phase-noise estimate (section 7; complete, 6 min) |

The sweeps share a pool of ngspice slots (benches/sweeps/sweeplib.py: file locks in
build/sweeps/slots/, across processes; five by default, SWEEP_SLOTS or the file
build/sweeps/slots/count), each worker in its own run folder under build/sweeps/. A CSV is
rewritten after each point; its `state:` line says whether the sweep completed. The mismatch
and phase-noise sweeps ran on 2026-12-23 from commit 5c7975f, the edge sweep from 92c973c
(which mends how its chain steps a bracket inward), seven or eight slots at once on the 8-core
machine: a 41 ns lock run about 31 s alone, a 100 ns edge trial about 75 s that day. The budget
ran later on 2026-12-23 on the tree of the amplitude-and-phase model's change (on top of
d8ee2a2), when the same 41 ns run took 105 s alone; the wake and duty sweeps on the tree of
c75a918 before its commit (the 7 um secondary tracks), beside a model-parameter run. None of
them runs in CI.

## 9. Not run, and open

- Not run: the locking edges against power at ss_cold and ff_hot (sweep-edges is at tt only;
  make edges at -10 dBm at each corner, run [X] of section 5, is of the earlier core); the edge
  sweep with the tank check; the
  schematic at ss_cold and ff_hot; the duty at the crossings; phase noise by a periodic-steady-state analysis (section 7 is an
  estimate); the buffer's jitter.
- The timed model's edges at ss_cold sit 16.6 % and 30.0 % of the half-width from the
  transistors' (section 5a): the rows hold the model at tt, where it is within 7 %.
- The buffer's device voltages at a 1.89 V supply: its standard-Vt output stage reaches
  2.024 V at ff_hot and 2.047 V at ss, -40 C, 1.89 V while EN rises (section 5b; signoff/pending
  buffer_stress_1v89); the stress row covers the bank switches, the cross pairs and the
  injection devices only.
- Output duty at ss_cold, 33.3 % (make sweep-duty on the 7 um secondary tracks, 2026-12-23),
  outside the buffer's own 45-55 % aim (signoff/pending buffer_duty_ss, doc/failures.md); the
  differential duty is 50 % at every corner.
- The tail current over corners and the mirror headroom at ss_cold (R12), and the tail current
  2 ns after EN (R11), as in README.md and signoff/pending; over supply (`make tailsupply`,
  schematic core, 2026-12-23): -5.5 / +4.8 % at tt, -15.3 / +9.1 % at ss_cold, -4.2 / +4.1 % at
  ff_hot at 1.71 / 1.89 V against 1.80 V. Two replica tails were tried on the schematic and not
  drawn (doc/failures.md).
- Wake-up in mismatch at ss_cold: samples 3 and 7 of eight not locked at 5.00 GHz with code 1
  (make sweep-wake, results/wake_mismatch_ss_cold.csv; signoff/pending
  review_R27_wake_mc_ss_cold).
- The timed model at tt with code 0 (the code the lock bench keeps at tt): its upper edge
  15.66 % of the half-width from the transistors' (signoff/pending review_model_code0_edge);
  the model bench picks code 1 on this core.
- The coil's crossings (doc/crossings.md): start-ups and lock benches at the four, on the
  previous drawing (4 um secondary tracks).
- The static locking edges of sweep-edges come from 100 ns runs judged over their last 32 output
  cycles on the output alone; just outside the lock range the phase slips slowly, and a window
  between two slips can read as locked. Edge trials now also judge the tank (R23).


