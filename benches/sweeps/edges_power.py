#!/usr/bin/env python3
"""edges_power: locking edges against injection power (make sweep-edges).

At tt, on the core's extraction, the code sign-off's lock bench keeps at tt (sweeplib.KEPT_CODE),
for -16 to -4 dBm in 2 dB steps (SWEEP_DBM overrides, e.g. "-16,-10"): the lower and the upper
locking edge bisected by benches/design/edges.py (trial: a 100 ns run started at full
amplitude by the 7 mA kick, EN = 1 from the DC point, injection from t = 0, locked when lockfit
judges the last 32 output cycles locked and the tank's envelope there is steady and at least
half the centre's (benches/edgetrial.py; one centre run at 4.88 GHz a power gives the centre's
amplitude); bisect: the bracket halved until it is below 0.15 % of f, the edge its mid-point,
so within +-0.075 % of the edge found by this criterion).

Brackets: at the first power, -16 dBm, the trials of two first runs of this sweep that were
stopped to make it faster (2026-12-22, same design and trial; the trials have no noise and repeat
exactly): lower edge between 4.6450 GHz (locked) and 4.6215 GHz (not locked), upper edge between
5.2226 GHz (locked) and 5.2482 GHz (not locked); the bracket's ends are run again here. At
-14 dBm the edge's offset from FC0 (4.906 GHz, the three-phase centre of sign-off's lock bench at
tt on 2026-12-22; 4.885 GHz since its 5 ps step cap, a seed of the bracket only) is scaled by the square root of the amplitude ratio (a guess after the first runs, which
fell short: the static range grows nearly in proportion to the amplitude, and -14 dBm took three
widenings a side); from -12 dBm on, the secant through the last two powers' edges against
amplitude. The bracket is 0.5 % of f each side of the prediction; when
its inner point does not lock it steps 2 % of f inwards (at most four times). edges.bisect with
width = 2: each round runs two points at once that split the bracket in three (the first round
also the bracket's ends), so a 1 % bracket takes two rounds; a locked outer point becomes the
inner one (advance). The two sides run side by side, each power after the last on its side
(up to four ngspice at a time); a power's row is written as soon as both its edges are known.
Results: results/edges_tt.csv; runs in build/sweeps/edges/wN/.
"""

import os
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweeplib as sl   # noqa: E402
from sweeplib import lock  # noqa: E402
import edges             # noqa: E402

CODE = sl.KEPT_CODE["tt"]
FC0 = 4.906e9                  # sign-off lock bench, tt, extracted (the bracket's prior only)
PRIOR = {"lo": (4.6450e9, 4.6215e9), "hi": (5.2226e9, 5.2482e9)}   # -16 dBm: (in, out)
HALF = 0.005                   # bracket half-width about the prediction, fraction of f
STEP_IN = 0.02                 # inward step when the inner point does not lock
COLS = ["dbm", "amp_mv_pk_side", "amp_mv_pk_diff", "f_low_ghz", "f_high_ghz", "width_mhz",
        "centre_ghz", "h_pct", "h_pct_per_100mv", "trials_low", "trials_high", "trials",
        "status", "reason"]


def amp_of(dbm):
    return lock.A10 * 10 ** ((dbm + 10.0) / 20.0)


def chain(folder, side, powers, done):
    """Edges of one side over the powers in turn; done(side, dbm, edge, trials, reason)."""
    e = sl.corner_env("tt", folder)
    sgn = -1.0 if side == "lo" else 1.0
    hist = []                                  # (amplitude, edge) of the powers done
    for i, dbm in enumerate(powers):
        a = amp_of(dbm)
        if i == 0 and dbm == -16:
            f_in, f_out = PRIOR[side]
        else:
            if len(hist) >= 2:
                (a1, e1), (a2, e2) = hist[-2], hist[-1]
                pred = e2 + (e2 - e1) * (a - a2) / (a2 - a1)
            elif hist:
                a1, e1 = hist[-1]
                pred = FC0 + (e1 - FC0) * (a / a1) ** 0.5
            else:
                pred = FC0 * (1 + sgn * 0.06 * (a / lock.A10) ** 0.5)
            f_in, f_out = pred * (1 - sgn * HALF), pred * (1 + sgn * HALF)
        trials, edge, reason = [], None, ""
        for attempt in range(5):
            tag = "m%02d_%s_a%d" % (abs(dbm), side, attempt)
            try:
                edge = edges.bisect(e, CODE, f_in, f_out, tag, amp=a, trials=trials,
                                    advance=True, width=2)
                break
            except edges.NoBracket as err:
                reason = str(err)
                # the inner point did not lock (with width 2 the trials are listed in the
                # order they end, so it is looked up, not taken as the last)
                if (f_in, False) in trials and attempt < 4:
                    f_out = f_in                       # known not locked
                    f_in = f_in * (1 - sgn * STEP_IN)
                    continue
                break
            except lock.SimError as err:
                reason = str(err)
                break
        print("%s %d dBm: %s after %d trials" % (side, dbm, "%.4f GHz" % (edge * 1e-9)
                                                  if edge else "no edge (%s)" % reason,
                                                  len(trials)), flush=True)
        done(side, dbm, edge, len(trials), "" if edge else reason)
        if edge:
            hist.append((a, edge))


def row_of(dbm, rlo, rhi):
    (fl, nl, why_l), (fh, nh, why_h) = rlo, rhi
    a = amp_of(dbm)
    row = dict(dbm=dbm, amp_mv_pk_side=1e3 * a, amp_mv_pk_diff=2e3 * a, trials_low=nl,
               trials_high=nh, trials=nl + nh, status="ok",
               f_low_ghz=fl * 1e-9 if fl else None, f_high_ghz=fh * 1e-9 if fh else None)
    if fl and fh:
        c = 0.5 * (fl + fh)
        row.update(width_mhz=(fh - fl) * 1e-6, centre_ghz=c * 1e-9,
                   h_pct=100 * (fh - fl) / 2 / c,
                   h_pct_per_100mv=100 * (fh - fl) / 2 / c / (2e3 * a / 100))
    else:
        row["status"] = "failed"
        row["reason"] = "; ".join(x for x in ("low: " + why_l if why_l else "",
                                              "high: " + why_h if why_h else "") if x)
    return row


def main():
    sl.check_netlist()
    powers = [int(x) for x in os.environ.get("SWEEP_DBM", "-16,-14,-12,-10,-8,-6,-4").split(",")]
    base = os.path.join(sl.ROOT, "build", "sweeps", "edges")
    out = sl.Csv("results/edges_tt.csv", "sweep-edges", "benches/sweeps/edges_power.py", COLS,
                 "tt (1.8 V, 27 C)", sl.NETLIST_TEXT,
                 ["code %d (the code sign-off keeps at tt); powers %s dBm available from 100 Ohm "
                  "differential (amp_mv_pk_side: open-circuit peak of each side's source, "
                  "amp_mv_pk_diff: differential)" % (CODE, ",".join(str(p) for p in powers)),
                  "edges: benches/design/edges.py bisect (100 ns runs from full amplitude, 7 mA "
                  "kick, injection from t = 0; lockfit over the last 32 cycles and the tank's "
                  "envelope there, benches/edgetrial.py), bracket below "
                  "0.15 % of f, edge = its mid-point (+-0.075 %); two points a round (width 2)",
                  "brackets: at -16 dBm from two first, stopped runs' trials; then from the "
                  "previous powers' edges (script docstring); trials_* count the 100 ns runs of "
                  "each side, the bracket's ends included",
                  "h_pct = (f_high - f_low) / 2 / centre, centre = (f_low + f_high) / 2"])
    res = {"lo": {}, "hi": {}}
    mx = threading.Lock()

    def done(side, dbm, edge, n, why):
        with mx:
            res[side][dbm] = (edge, n, why)
            if dbm in res["lo"] and dbm in res["hi"]:
                out.add(row_of(dbm, res["lo"][dbm], res["hi"][dbm]))

    pool = sl.Workers(base, 2)
    lo = pool.submit(chain, "lo", powers, done)
    hi = pool.submit(chain, "hi", powers, done)
    lo.result()
    hi.result()
    out.rows.sort(key=lambda r: r["dbm"])
    out.write("complete")
    print(open(out.path).read())
    return 0


if __name__ == "__main__":
    sys.exit(main())
