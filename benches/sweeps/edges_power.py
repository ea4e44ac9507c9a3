#!/usr/bin/env python3
"""edges_power: locking edges against injection power (make sweep-edges).

At tt, on the core's extraction, code 1 (the code sign-off's lock bench keeps at tt), for
-16 to -4 dBm in 2 dB steps (SWEEP_DBM overrides, e.g. "-16,-10"): the lower and the upper
locking edge bisected by benches/design/edges.py (trial: a 100 ns run started at full
amplitude by the 7 mA kick, EN = 1 from the DC point, injection from t = 0, locked when lockfit
judges the last 32 output cycles locked; bisect: the bracket halved until it is below 0.15 % of
f, the edge its mid-point, so within +-0.075 % of the edge found by this criterion).

Brackets: Adler's law, H proportional to the injection amplitude, about FC0. At the first power
the predicted edge is FC0 (1 -+ H10 a / a10), from the three-phase fit of sign-off's lock bench
at tt (fc 4.906 GHz, H 8.71 %, `signoff sim signoff/lewlock.toml lock --corner tt`, extracted
core, 2026-12-22); at each further power, the previous power's bisected edge, moved away from
FC0 by the amplitude ratio. The bracket is 0.5 % of f each side of the prediction; when its inner
point does not lock, it steps 2 % of f inwards (at most four times); when its outer point still
locks, edges.bisect widens it. The two sides run side by side (two ngspice at a time), each
power after the last on its side.
Results: results/edges_tt.csv; runs in build/sweeps/edges/wN/.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweeplib as sl   # noqa: E402
from sweeplib import lock  # noqa: E402
import edges             # noqa: E402

CODE = sl.KEPT_CODE["tt"]
FC0, H10 = 4.906e9, 0.0871      # sign-off lock bench, tt, extracted (the bracket's prior only)
HALF = 0.005                   # bracket half-width about the prediction, fraction of f
STEP_IN = 0.02                 # inward step when the inner point does not lock
COLS = ["dbm", "amp_mv_pk_side", "amp_mv_pk_diff", "f_low_ghz", "f_high_ghz", "width_mhz",
        "centre_ghz", "h_pct", "h_pct_per_100mv", "trials_low", "trials_high", "trials",
        "status", "reason"]


def amp_of(dbm):
    return lock.A10 * 10 ** ((dbm + 10.0) / 20.0)


def chain(folder, side, powers):
    """Edges of one side over the powers in turn: {dbm: (edge_hz or None, trials, reason)}."""
    e = sl.corner_env("tt", folder)
    sgn = -1.0 if side == "lo" else 1.0
    out, prev = {}, None
    for dbm in powers:
        a = amp_of(dbm)
        if prev is None:
            pred = FC0 * (1 + sgn * H10 * a / lock.A10)
        else:
            pa, pedge = prev
            pred = FC0 + (pedge - FC0) * a / pa
        f_in, f_out = pred * (1 - sgn * HALF), pred * (1 + sgn * HALF)
        trials, edge, reason = [], None, ""
        for attempt in range(5):
            tag = "m%02d_%s_a%d" % (abs(dbm), side, attempt)
            try:
                edge = edges.bisect(e, CODE, f_in, f_out, tag, amp=a, trials=trials)
                break
            except edges.NoBracket as err:
                reason = str(err)
                if trials and trials[-1] == (f_in, False) and attempt < 4:
                    f_out = f_in                       # known not locked
                    f_in = f_in * (1 - sgn * STEP_IN)
                    continue
                break
            except lock.SimError as err:
                reason = str(err)
                break
        out[dbm] = (edge, len(trials), "" if edge else reason)
        print("%s %d dBm: %s after %d trials" % (side, dbm, "%.4f GHz" % (edge * 1e-9)
                                                  if edge else "no edge (%s)" % reason,
                                                  len(trials)), flush=True)
        prev = (a, edge) if edge else prev
    return out


def main():
    sl.check_netlist()
    powers = [int(x) for x in os.environ.get("SWEEP_DBM", "-16,-14,-12,-10,-8,-6,-4").split(",")]
    base = os.path.join(sl.ROOT, "build", "sweeps", "edges")
    out = sl.Csv("results/edges_tt.csv", "sweep-edges", "benches/sweeps/edges_power.py", COLS,
                 "tt (1.8 V, 27 C)", "core extracted (capacitance only), buffer and logic "
                 "schematic",
                 ["code %d (the code sign-off keeps at tt); powers %s dBm available from 100 Ohm "
                  "differential (amp_mv_pk_side: open-circuit peak of each side's source, "
                  "amp_mv_pk_diff: differential)" % (CODE, ",".join(str(p) for p in powers)),
                  "edges: benches/design/edges.py bisect (100 ns runs from full amplitude, 7 mA "
                  "kick, injection from t = 0; lockfit over the last 32 cycles), bracket below "
                  "0.15 % of f, edge = its mid-point (+-0.075 %)",
                  "brackets from an Adler line (H proportional to amplitude about 4.906 GHz, H "
                  "8.71 % at -10 dBm) and then from the previous power's edges; trials_* count "
                  "the 100 ns runs of each side",
                  "h_pct = (f_high - f_low) / 2 / centre, centre = (f_low + f_high) / 2"])
    pool = sl.Workers(base, 2)
    lo = pool.submit(chain, "lo", powers)
    hi = pool.submit(chain, "hi", powers)
    rlo, rhi = lo.result(), hi.result()
    for dbm in powers:
        (fl, nl, why_l), (fh, nh, why_h) = rlo[dbm], rhi[dbm]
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
        out.rows.append(row)
    out.write("complete")
    print(open(out.path).read())
    return 0


if __name__ == "__main__":
    sys.exit(main())
