# lewlock-divider

lewlock-divider is a divide-by-2 injection-locked frequency divider (ILFD) IP on SKY130 for a
duty-cycled 2.4 GHz low-power radio. It follows a 4.8 GHz VCO, locks across 4.76 to 5.00 GHz at
-10 dBm injection from a 100 Ohm differential source, gives a CMOS differential output at
2.38-2.50 GHz into 50 fF per side, and wakes locked within 20 ns of EN. Its tank is a pair of
magnetically coupled coils with a switched MIM capacitor bank on the secondary (2-bit code), a
complementary cross-coupled core, series NMOS/PMOS injection pairs with a common-mode-referred
bias, a gated PMOS tail mirror with a wake boost, and a CMOS output buffer.

This is the first cut (issue "The whole divider as first-cut transistors"): every block as
transistors at typical, the logic as kit cells, not yet tuned over corners, not drawn.

## Block diagram

```
 IREF 20 uA -->[tail: NMOS diode, gated mirror, PMOS diode + boost, PMOS tail]-- VT 2 mA
 VDD               ^ ENA ENB BOOST               | IBN 100 uA (injection bias)
 EN ------>[ctrl ]-+                       [negres: PMOS x-pair on VT, NMOS x-pair to VSS]
 CODE[1:0]>[kit  ]--> SW[2:0], SWB[2:0]        TP o------L1 10 nH------o TN   coils (model, Q = 8)
           [cells]        |                    |      Cp (MIM)          |
                          |                    |         k = 0.7        |
                          +-----> [capbank: 3 units on SECP-L2 8 nH/SECC-SECN, SECC = VSS]
 INJP/INJN (100 ohm diff) --Cc--> [inj: two series NMOS/PMOS pairs across TP-TN]
                     TP, TN --> [buf: self-biased, tapered, NOR with ENB] --> OUTP/OUTN (50 fF)
```

## Results (tt unless said; first cut, schematic with estimated wire loads)

| figure | value | limit | run |
|---|---|---|---|
| lock, one code covers 4.76 / 4.88 / 5.00 GHz at -10 dBm | 1 (code 2) | 1 | `make main` (benches/lock.py standalone, tt, 2026-12-22) |
| wake-up at 4.76 / 5.00 GHz, worst of three noise draws | 4.72 / 4.52 ns | <= 20 ns | `make main` (tt, 2026-12-22, after R1, R5, R11, R13, R15) |
| output swing, differential | 3732 mVpp | >= 600 mVpp | same run |
| supply power, locked at 4.88 GHz | 6.33 mW | <= 9 mW | same run |
| lock at -16 dBm, 4.82 / 4.89 / 4.96 GHz (stretch) | 1 | 1 | same run |
| lock margin, three locked phases (code 2): fc, H, margins low / high | 4.879 GHz, 4.83 %, 2.46 % / 2.28 % | margin >= 1 % (project row) | same run |
| free-running f0, codes 0-3 | 2.700 / 2.571 / 2.440 / 2.318 GHz | windows of the limits | `signoff run signoff/lewlock.toml`, startup at tt |
| code steps | 5.0 / 5.3 / 5.3 % | 3.0-6.0 % (project rows) | same run |
| stress_v | 1.837 V | <= 1.95 V (project row) | same run |
| power-down current, ff_hot | 0.024 uA | <= 2 uA | `signoff sim signoff/lewlock.toml pd --corner ff_hot` |

Over corners and mismatch (`signoff run signoff/lewlock.toml`, 2026-12-22, schematic): the
lock row holds at tt, ss_cold, ff_hot and in all eight mismatch samples, with code 2 everywhere;
worst wake-up 14.9 ns (4.76 GHz, ss_cold); least swing 3417 mVpp (ss_cold); f0 of codes 0-3
inside their windows at every corner; stress_v at most 1.930 V (ff_hot). Missed: the code
steps 1-2 and 2-3 at ss_cold (6.28 %, 6.24 %, project rows of 3.0-6.0 %), in signoff/pending
with every part not built yet. Smallest lock margin: 1.06 % of the band edge (code 2, 4.76 GHz,
ss_cold), against a half-width H of 4.0 % there; the plan's floor of H >= 6 % is not met yet.

Wall time (same run, 8 cores): the spec check took 867 s; `.ci/run` on a clean clone took 14 min 46 s (2026-12-22); one lock point (code pick, noise,
four edge runs, centre, three -16 dBm runs) about 5 minutes on one core, a mismatch sample
about 4 (since R5, R6 and R13: a corner about 7 minutes, with two more noise draws of the kept
code's edge runs; `signoff sim ... lock` with its eight samples about 13 minutes a corner); startup about 1 minute a corner; pd under a minute.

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

    make main     # the whole divider (LEWLOCK_CORNER=tt|ss_cold|ff_hot, default tt): code pick,
                  # wake-up at both band edges, locked at 4.88 GHz
    make test     # build from source, pytest, then `signoff run` on each configuration in signoff/

`.ci/run` installs what CI uses (make from Debian, numpy and pytest from PyPI), checks for the
tools of the machine image, runs `make test` and prints signoff/pending.
Design benches: `make tank` (tank impedance, C_s, predicted H, loop gains per code), `make dcop`
(DC point, secondary DC path, injection overdrives), `make tailwake` (tail current and IBN 2 ns
after EN in the whole divider, tt, ss_cold, ff_hot), `make buf-check`, `make ctrl-tran`,
`make edges` (locking edges of one code bisected to 0.15 %, against the three-phase margin).

## Tools

ngspice 45, xschem (netlists the leaves), Yosys with read_slang (synthesises rtl/lewlock_ctrl.sv
to sky130_fd_sc_hd), Python 3 with numpy and pytest, GNU make, the sky130A kit under $PDK_ROOT,
and `signoff`, the project's sign-off tool: only SIGNOFF PASS, the last line of `signoff run`,
is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending.

## Layout of the repository

`xschem/` leaves (negres, capbank, inj, tail, buf), `spice/` top and coil model, `rtl/` control
logic and its synthesis script, `benches/` (startup.sp, pd.sp, lock.py, lockfit.py, design/),
`signoff/` (lewlock.toml, lewlock.limits.toml as locked, pending), `tests/` (cases/),
`docs/` (review table, failure notes), `doc/` (design review cases).
