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
model, the logic's bench and flow are not built yet (signoff/pending); the datasheet,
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
(R12), the tail current 2 ns after EN (R11), the buffer's duty at ss, and the parts not built
yet (model, logic bench and flow, two planted faults).

Wall time: `.ci/run` on the clean clone took 23 min 49 s on 8 cores (the lewlock spec check
1283 s); one extracted lock corner about 18 minutes (13 runs of 41 ns, about 80 s each), a
mismatch sample about half of that; an extracted start-up run about 2 minutes a corner.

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
picture), Yosys with read_slang (synthesises rtl/lewlock_ctrl.sv to sky130_fd_sc_hd), Python 3
with numpy and pytest, GNU make and patch, the sky130A kit under $PDK_ROOT, and `signoff`, the
project's sign-off tool: only SIGNOFF PASS, the last line of `signoff run`, is signed off.
SIGNOFF OPEN means that all that failed stands in signoff/pending.

## Layout of the repository

`xschem/` leaves (negres, capbank, inj, tail, buf); `spice/` the core over its leaves
(core.spice), the top (lewlock.spice, its body lewlock_body.spice) and the coil model;
`layout/` the core's Magic script, the picture script and the per-net capacitance script;
`rtl/` control logic and its synthesis script; `benches/` (startup.sp, pd.sp, core_dc.sp,
lock.py, lockfit.py, design/); `signoff/` (lewlock.toml and core.toml with their locked limits,
pending); `tests/` (cases/, faults/); `doc/` (review table, crossings, failure notes, layout
picture).
