# Crossings

Each block's shortest bench, run once outside CI at four crossings of process, supply,
temperature and passives, on the design of this revision (capacitor bank Cp 6.0 um, units
9.0 um; core at 1.8 mA at tt; the cross-pair PMOS still in 7 fingers of the same 70 um, which
the final revision splits into 8: its extracted start-up at tt moved by 0.15 %). Run on 2026-12-22 with the model headers that the Makefile
writes (`make crossing-models`: the kit's files in sign-off's order):

| crossing | transistors | res, cap | temperature | supply |
|---|---|---|---|---|
| ss_cold (also a sign-off corner) | ss | high, high | -40 C | 1.71 V |
| ff_hot_lv | ff | low, low | 85 C | 1.71 V |
| ss_rclow | ss | low, low | -40 C | 1.71 V |
| ff_rchigh | ff | high, high | 85 C | 1.89 V |

Runs: `python3 benches/design/at_corner.py --extracted X benches/startup.sp` (the capacitor
bank's and the core's start-up, on the core's capacitance-only extraction from
`signoff extract signoff/core.toml`); `python3 benches/design/at_corner.py X B` for the tank
bench `benches/design/tank_ac.sp`, the buffer's `buf_check.sp` and the logic's `ctrl_tran.sp`
(schematic); `make dcop` and `make tailwake` (schematic, every corner and crossing in one run).

## Start-up on the extracted core (capacitor bank, core)

These runs drove the code pins at 1.8 V at every crossing (the start-up bench before its pins
took the supply's level, R28): 90 mV above the 1.71 V rail at ss_cold, ff_hot_lv and ss_rclow.
At ss_cold the bench with the pins at 1.71 V moved only code 2, by +0.12 % (2.33585 against
2.33307 GHz on the same extraction, 2026-12-23); the other crossings were not run again.

| crossing | f0 codes 0-3 (GHz) | steps (%) | stress_v (V) | verdict |
|---|---|---|---|---|
| ss_cold | 2.574 / 2.450 / 2.332 / 2.222 | 5.04 / 5.06 / 4.98 | 1.727 | every code in its window, steps in 3.0-6.0 %, stress under 1.95 V |
| ff_hot_lv | 2.565 / 2.470 / 2.378 / 2.293 | 3.84 / 3.90 / 3.70 | 1.718 | as above |
| ss_rclow | 2.655 / 2.555 / 2.457 / 2.365 | 3.92 / 3.98 / 3.89 | 1.726 | as above |
| ff_rchigh | 2.490 / 2.371 / 2.261 / 2.159 | 4.99 / 4.87 / 4.74 | 1.914 | as above |

Windows (limits): code 0 2.36-2.88, code 1 2.26-2.76, code 2 2.16-2.64, code 3 2.07-2.53 GHz.
Every code started in the lower (intended) tank mode at every crossing.

## Tank bench (core, schematic)

| crossing | loop gain, codes 0-3 | upper-mode loop gain, code 3 | g0 / g1 (mS) | verdict |
|---|---|---|---|---|
| ss_cold | 1.58 / 1.57 / 1.54 / 1.51 | 0.66 | 3.18 / 2.95 | starts; code 3's upper mode above the 0.5 budget (DR3), harmless: start-up in the lower mode above |
| ff_hot_lv | 1.92 / 1.92 / 1.91 / 1.89 | 0 | 2.39 / 2.32 | starts |
| ss_rclow | 1.58 / 1.58 / 1.56 / 1.55 | 0 | 3.15 / 2.84 | starts |
| ff_rchigh | 1.95 / 1.93 / 1.90 / 1.87 | 0 | 2.52 / 2.47 | starts |

## DC point (injection bias, tail; `make dcop`)

| crossing | tank common mode (V) | VT (V) | tail (mA) | IBN (uA) | Vgs - Vt, injection NMOS / PMOS (V) | Vds - Vdsat, M16 / M17 (V) | verdict |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.767 | 1.585 | 1.24 | 70 | 0.067 / 0.138 | -0.055 / -0.043 | injection devices conduct (DR2); mirrors out of saturation (R12, open) |
| ff_hot_lv | 0.677 | 1.290 | 2.02 | 94 | 0.042 / 0.441 | 0.181 / 0.185 | conduct; mirrors 0.18 V, under the 0.2 V aim (R12, open) |
| ss_rclow | 0.767 | 1.585 | 1.24 | 70 | 0.067 / 0.138 | -0.055 / -0.043 | as ss_cold |
| ff_rchigh | 0.685 | 1.317 | 2.19 | 101 | 0.048 / 0.453 | 0.329 / 0.347 | conduct; mirrors in saturation |

## Tail wake in the whole divider (`make tailwake`, real logic netlist)

| crossing | BOOST 90 % after EN (ns) | tail 2 ns after EN (% of final) | IBN within 5 % of final (ns) | verdict |
|---|---|---|---|---|
| ss_cold | 0.58 | 87 | 5.7 | the boost acts; the 2 ns figure misses its +-10 % aim (R11, open) |
| ff_hot_lv | 0.37 | 124 | 5.9 | as above (overshoot) |
| ss_rclow | 0.58 | 92 | 5.7 | within 10 % |
| ff_rchigh | 0.33 | 122 | 5.5 | overshoot (R11, open) |

## Buffer (`buf_check.sp`, 0.35 V per side at 2.44 GHz, 50 fF per output)

| crossing | power (mW) | output swing (mVpp) | duty (%) | verdict |
|---|---|---|---|---|
| ss_cold | 1.49 | 3501 | 45.2 | swing far above 600 mVpp |
| ff_hot_lv | 1.90 | 3593 | 52.2 | works |
| ss_rclow | 1.46 | 3433 | 42.7 | works; duty outside the buffer's own 45-55 % aim (its settle figure never reaches that band: 27.9 ns, the whole run); listed in signoff/pending |
| ff_rchigh | 2.46 | 3970 | 53.3 | works |

## Logic (`ctrl_tran.sp`, kit cells)

| crossing | BOOST width (ns) | BOOST rise into 100 fF (ps) | levels | verdict |
|---|---|---|---|---|
| ss_cold | 4.41 | 292 | every output at a rail for every code | works; width inside 2-6 ns |
| ff_hot_lv | 3.16 | 201 | as above | works |
| ss_rclow | 4.41 | 292 | as above | works (no passives in the logic) |
| ff_rchigh | 2.59 | 180 | as above | works |

## The coil (R25): Q from its metal at -40 and 85 C, and L +-10 %

Every row of the specification keeps the coil model's Q = 8 and its L (spice/coils.spice, `ls`
and `rt` at 1). These crossings take copies of it from benches/design/coil_variant.py: `rt` =
1 + 0.0039 / K x (T - 27 C) scales every loss as a copper-like metal (series R times rt, shunt
R over rt: Q = 10.83 at -40 C, 6.52 at 85 C at 2.44 GHz), `ls` scales both inductances (Q
unchanged). Runs on commit 0cb17c7's design (the drawn core with its anti-parallel MIM halves
and the balanced injection port), extracted core, 2026-12-23, with LEWLOCK_COILS naming the
copy: `python3 benches/design/at_corner.py --extracted CORNER benches/startup.sp` and the lock
bench `LEWLOCK_CORNER=CORNER python3 benches/lock.py` (the 85 C coil's lock run on 0cb17c7; the
-40 C coil's and L +-10 %'s on 0a6cf7f, whose circuit and layout are 0cb17c7's, with its lock
bench, 2026-12-23). Wake is the worst of three EN phases at 4.76 / 5.00 GHz.

| crossing | f0 codes 0-3 (GHz) | steps (%) | stress_v (V) | lock bench | verdict |
|---|---|---|---|---|---|
| coil at -40 C (Q 10.83), ss_cold | 2.502 / 2.386 / 2.276 / 2.170 | 4.85 / 4.85 / 4.87 | 1.735 | code 1, band locked, margin_pct 1.0, H 7.03 %, wake 8.10 / 6.36 ns, -16 dBm locked (code 1) | every code in its window, steps in 3.0-6.0 %, stress under 1.95 V |
| coil at 85 C (Q 6.52), ff_hot | 2.490 / 2.401 / 2.318 / 2.239 | 3.69 / 3.59 / 3.53 | 1.907 | code 0, band locked, margin_pct 1.0, H 9.33 %, wake 3.59 / 4.07 ns, -16 dBm locked | as above |
| L +10 %, tt | 2.406 / 2.301 / 2.209 / 2.118 | 4.53 / 4.21 / 4.25 | 1.808 | code 0, band locked, margin_pct 1.0, H 8.49 %, wake 5.26 / 4.04 ns, -16 dBm locked (code 0) | as above; code 0's 2 f0 4.81 GHz, the band's lower end within 1.1 % |
| L -10 %, tt | 2.651 / 2.538 / 2.436 / 2.337 | 4.44 / 4.19 / 4.23 | 1.814 | code 1, band locked, margin_pct 1.0, H 7.48 %, wake 5.17 / 5.02 ns, -16 dBm locked (code 1) | as above; code 3's 2 f0 4.67 GHz, code 2's 4.87 GHz |

Windows (limits): code 0 2.36-2.88, code 1 2.26-2.76, code 2 2.16-2.64, code 3 2.07-2.53 GHz.

Not run again on the 7 um secondary tracks (R20, the next drawing), which lower every f0 by
about 1.0 % at the three sign-off corners (doc/failures.md, fourth round); the L +10 % crossing
has the least room (code 0's 2 f0 at 4.81 GHz, about 4.76 GHz with that shift).

## Gradients in the drawn core (R20)

No gradient was simulated. By construction: each injection pair is two units placed A B |
cross pairs | B A, whose centroids sit 0.01 um from the cross pairs' axis in both core rows
(core.tcl prints them), and the cross pairs are ABBA; a linear gradient of threshold or
oxide across a row therefore moves both halves of each pair alike to first order. Cp and every
bank unit are anti-parallel halves side by side, so a gradient across the caps row moves both
sides' plates alike; `make netcap` gives TP 92.6 / TN 89.9 fF and SECP 91.0 / SECN 90.0 fF.

## What stands open from the crossings

- Mirror headroom (R12): M16 and M17 out of saturation at ss (ss_cold, ss_rclow); the tail
  current there falls to 1.24 mA (1.8 mA at tt). Listed in signoff/pending with its attempts.
- Tail current 2 ns after EN outside +-10 % of final (R11): 87-124 %. The wake-up rows
  themselves are met with wide margin (lock bench). Listed in signoff/pending.
- Buffer duty 42.7 % at ss_rclow, 45.2 % at ss_cold. No row of the specification judges duty;
  listed in signoff/pending as the buffer's own aim.
