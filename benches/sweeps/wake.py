#!/usr/bin/env python3
"""wake: wake-up over 16 noise draws at each corner, both band edges (make sweep-wake).

At tt, ss_cold and ff_hot, on the core's extraction, with the code that sign-off's lock bench
keeps at that corner (tt 1, ss_cold 2, ff_hot 1; the code pick is left out): one 10 ns
free-running run of that code (lock.pick_f0) gives f0 for the noise density
(lock.tank_noise), then lock.wake_run at 4.76 and 5.00 GHz, -10 dBm, EN rising at 1 ns, for
noise draws 0..15 (numpy seed (4242, draw, 0), as lock.py at a corner: its draws 0-2 are
sign-off's three). Per run: locked and wake_ns (lockfit: the last crossing more than 10 deg from
the final phase, mod 180, after EN). Summary rows per corner and edge: worst and median wake
against the specification's 20 ns, and the count locked. The output phase against time of
draw 0 at each corner and edge is kept for the plot in build/sweeps/wake/phase_<corner>_<edge>.csv
(not committed). Results: results/wake.csv; runs in build/sweeps/wake/wN/.
"""

import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweeplib as sl   # noqa: E402
from sweeplib import lock  # noqa: E402

EDGES = ((lock.F_LO, "476"), (lock.F_HI, "500"))
LIMIT_NS = 20.0
COLS = ["corner", "code", "f_in_ghz", "draw", "locked", "wake_ns", "swing_mvpp", "status",
        "reason"]


def setup(folder, corner):
    e = sl.corner_env(corner, os.path.join(folder, corner))
    code = sl.KEPT_CODE[corner]
    f0 = lock.pick_f0(e, code)
    if f0 is None:
        raise lock.SimError("%s: code %d did not oscillate in the code-pick run" % (corner, code))
    return code, f0, lock.tank_noise(e, code, f0)


def one(folder, corner, code, noise, f, tag, draw):
    e = sl.corner_env(corner, folder)
    row = dict(corner=corner, code=code, f_in_ghz=f * 1e-9, draw=draw, status="ok", reason="")
    name = "%s_%s_d%02d" % (corner, tag, draw)
    try:
        res, figs, _ = lock.wake_run(e, code, f, lock.A10, noise, name, draw)
    except lock.SimError as err:
        row.update(status="sim_failed", reason=str(err), locked=False)
        return row
    row["locked"] = res["locked"]
    row["swing_mvpp"] = figs.get("swing_mvpp")
    if res["locked"]:
        row["wake_ns"] = res["wake_ns"]
    else:
        row.update(status="not_locked", reason=res["reason"])
    if draw == 0:
        t, d = sl.phase_trace(os.path.join(folder, "run_%s.txt" % name), f)
        with open(os.path.join(os.path.dirname(folder), "phase_%s_%s.csv" % (corner, tag)),
                  "w") as fh:
            fh.write("# output phase against half the input, relative to the final phase "
                     "(deg, mod 180), %s, code %d, %.2f GHz, draw 0; written by "
                     "benches/sweeps/wake.py\nt_ns,phase_deg\n" % (corner, code, f * 1e-9))
            for a, b in zip(t, d):
                fh.write("%.4f,%.3f\n" % (a, b))
    return row


def main():
    sl.check_netlist()
    ndraw = int(os.environ.get("SWEEP_DRAWS", "16"))
    corners = sl.sweep_corners()
    base = os.path.join(sl.ROOT, "build", "sweeps", "wake")
    out = sl.Csv("results/wake.csv", "sweep-wake", "benches/sweeps/wake.py", COLS,
                 sl.CORNERS_TEXT,
                 "core extracted (capacitance only), buffer and logic schematic",
                 [sl.KEPT_CODE_TEXT,
                  "runs: lock.wake_run, -10 dBm, EN rises at 1 ns, 40 ns after it; noise draws "
                  "0..%d (numpy seed (4242, draw, 0)); wake_ns after EN, within 10 deg (mod "
                  "180) of the final phase (lockfit)" % (ndraw - 1),
                  "summary rows (draw = worst, median, locked): per corner and edge, against "
                  "the specification's 20 ns; swing_mvpp: differential output over the last 5 ns"])
    pool = sl.Workers(base, 5)
    setups = {c: pool.submit(setup, c) for c in corners}
    futs = []
    for c in corners:
        try:
            code, f0, noise = setups[c].result()
        except lock.SimError as err:
            out.add(dict(corner=c, code=sl.KEPT_CODE[c], status="sim_failed", reason=str(err)))
            continue
        print("%s: code %d, f0 %.4f GHz, noise %.2f pA/rtHz" % (c, code, f0 * 1e-9,
                                                                 noise.density * 1e12),
              flush=True)
        for d in range(ndraw):
            for f, tag in EDGES:
                futs.append(pool.submit(one, c, code, noise, f, tag, d))
    rows = []
    for fu in futs:
        r = fu.result()
        rows.append(r)
        out.add(r)
        print("%s %.2f GHz draw %d: %s %s" % (r["corner"], r["f_in_ghz"], r["draw"],
                                             r["status"], sl.fmt(r.get("wake_ns"))), flush=True)
    for c in corners:
        for f, tag in EDGES:
            rs = [r for r in rows if r["corner"] == c and r.get("f_in_ghz") == f * 1e-9]
            if not rs:
                continue
            w = [r["wake_ns"] for r in rs if r.get("locked")]
            nl = sum(1 for r in rs if r.get("locked"))
            worst = max(w) if w and nl == len(rs) else None
            meets = worst is not None and worst <= LIMIT_NS
            base_row = dict(corner=c, code=rs[0]["code"], f_in_ghz=f * 1e-9, status="summary")
            out.rows.append(dict(base_row, draw="worst", locked=nl == len(rs), wake_ns=worst,
                                 reason="%s the specification's 20 ns over %d draws" % (
                                     "meets" if meets else "misses", len(rs))))
            out.rows.append(dict(base_row, draw="median", wake_ns=statistics.median(w)
                                 if w else None, locked=nl == len(rs)))
            out.rows.append(dict(base_row, draw="locked", locked=nl == len(rs),
                                 reason="%d of %d draws locked" % (nl, len(rs))))
    out.write("complete")
    print(open(out.path).read())
    return 0


if __name__ == "__main__":
    sys.exit(main())
