#!/usr/bin/env python3
"""mismatch: the lock bench's band runs over 100 fixed-seed mismatch samples (make sweep-mismatch).

At tt, on the core's extraction, for sample K = 1..SWEEP_SAMPLES (default 100): the kit's
mismatch as sign-off's sample headers set it (MC_MM_SWITCH=1, `.option seed=K`; sweeplib), the
code that sign-off's lock bench keeps at tt (sweeplib.KEPT_CODE). The code pick is left out:
per sample one 10 ns free-running run of that code (lock.pick_f0) gives f0 for the noise density
(lock.tank_noise), then the lock bench's EN-rise runs (lock.wake_run) at 4.76, 4.88 and
5.00 GHz, -10 dBm, one noise draw (numpy seed (4242, 0, K), as sign-off's sample K). Per
sample: locked and wake-up at each point, and the three-phase fc, H and margins (lock.adler3).
Summary rows (min, median, max, count) follow the samples. Results: results/mismatch_tt.csv;
runs in build/sweeps/mismatch/wN/sK/. SWEEP_RESUME=1 keeps the sample rows of an existing
results/mismatch_tt.csv (a stopped run; its commit and date go into the new header) and runs
only the samples it lacks; SWEEP_WORKERS sets the number of worker threads (default 5).
"""

import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweeplib as sl   # noqa: E402
from sweeplib import lock  # noqa: E402

CODE = sl.KEPT_CODE["tt"]
POINTS = ((lock.F_LO, "476"), (lock.F_MID, "488"), (lock.F_HI, "500"))
COLS = ["sample", "status", "fosc_c1_ghz", "noise_pa_rthz",
        "locked_476", "wake_476_ns", "locked_488", "wake_488_ns", "locked_500", "wake_500_ns",
        "band_locked", "fc_ghz", "h_pct", "margin_low_pct", "margin_high_pct", "margin_pct",
        "swing_mvpp", "supply_mw", "reason"]


def one(folder, k):
    row = dict(sample=k, status="ok", reason="")
    e = sl.sample_env(k, os.path.join(folder, "s%03d" % k))
    try:
        f0 = lock.pick_f0(e, CODE)
        if f0 is None:
            row.update(status="no_oscillation", reason="code %d did not oscillate in the "
                       "10 ns free-running run" % CODE, band_locked=False)
            return row
        row["fosc_c1_ghz"] = f0 * 1e-9
        noise = lock.tank_noise(e, CODE, f0)
        row["noise_pa_rthz"] = noise.density * 1e12
        phases, reasons, band = {}, [], True
        for f, tag in POINTS:
            res, figs, ph = lock.wake_run(e, CODE, f, lock.A10, noise, "c%d_%s" % (CODE, tag))
            row["locked_" + tag] = res["locked"]
            row["wake_%s_ns" % tag] = res["wake_ns"] if res["locked"] else None
            if f == lock.F_MID:
                row["swing_mvpp"] = figs.get("swing_mvpp")
                row["supply_mw"] = figs.get("supply_mw")
            band = band and res["locked"]
            phases[f] = ph
            if not res["locked"]:
                reasons.append("%s: %s" % (tag, res["reason"]))
        row["band_locked"] = band
        a3 = lock.adler3(phases) if None not in phases.values() else None
        if a3:
            row.update(fc_ghz=a3["fc"] * 1e-9, h_pct=100 * a3["h"],
                       margin_low_pct=100 * a3["m_low"], margin_high_pct=100 * a3["m_high"],
                       margin_pct=100 * min(a3["m_low"], a3["m_high"]))
        elif band:
            reasons.append("no stable three-phase Adler solution")
        if not band:
            row["status"] = "not_locked"
        row["reason"] = "; ".join(reasons)
    except lock.SimError as err:
        row.update(status="sim_failed", reason=str(err), band_locked=False)
    return row


def previous_rows(path):
    """Sample rows of an earlier, stopped run of this sweep, with their figures as numbers."""
    if not os.path.isfile(path):
        return [], None
    with open(path) as fh:
        text = fh.read().splitlines()
    meta = [ln[2:] for ln in text if ln.startswith("# ")]
    body = [ln for ln in text if not ln.startswith("#")]
    rows = []
    for r in csv.DictReader(body):
        if not r["sample"].isdigit():
            continue
        out = {}
        for k, v in r.items():
            if v == "":
                out[k] = None
            elif k == "sample":
                out[k] = int(v)
            elif k.startswith("locked_") or k == "band_locked":
                out[k] = v == "1"
            elif k in ("status", "reason"):
                out[k] = v
            else:
                out[k] = float(v)
        rows.append(out)
    made = "; ".join(m for m in meta if m.startswith("commit") or m.startswith("date"))
    return rows, made


def main():
    sl.check_netlist()
    n = int(os.environ.get("SWEEP_SAMPLES", "100"))
    workers = int(os.environ.get("SWEEP_WORKERS", "5"))
    base = os.path.join(sl.ROOT, "build", "sweeps", "mismatch")
    out = sl.Csv("results/mismatch_tt.csv", "sweep-mismatch", "benches/sweeps/mismatch.py",
                 COLS, "tt (1.8 V, 27 C)", "core extracted (capacitance only), buffer and logic "
                 "schematic",
                 ["mismatch: kit mismatch as sign-off's sample headers (MC_MM_SWITCH=1, "
                  ".option seed=K), samples 1..%d" % n,
                  "code %d throughout: the code pick is left out (the code is the one sign-off "
                  "keeps at tt); a 10 ns free-running run of code %d gives f0 for the noise "
                  "density" % (CODE, CODE),
                  "runs: lock.wake_run at 4.76, 4.88, 5.00 GHz, -10 dBm, EN rises at 1 ns, 40 ns "
                  "after it; one noise draw a sample (numpy seed (4242, 0, K))",
                  "fc, h, margins: lock.adler3 on the tank's locked phases; wake in ns after EN "
                  "(lockfit, 10 deg); swing and supply from the 4.88 GHz run",
                  "summary rows after the samples: min, median, max over the samples that give "
                  "the figure; count = samples locked (band_locked, locked_*)"])
    rows = []
    if os.environ.get("SWEEP_RESUME"):
        rows, made = previous_rows(out.path)
        rows = [r for r in rows if r["sample"] <= n]
        if rows:
            out.meta.append("resumed: samples %s from a stopped run of this sweep (%s)" % (
                ",".join(str(r["sample"]) for r in rows), made))
            out.rows = list(rows)
    have = {r["sample"] for r in rows}
    pool = sl.Workers(base, workers)
    futs = [pool.submit(one, k) for k in range(1, n + 1) if k not in have]
    for fu in futs:
        r = fu.result()
        rows.append(r)
        out.add(r)
        print("sample %d: %s %s" % (r["sample"], r["status"], r.get("reason", "")),
              flush=True)
    num = ["fosc_c1_ghz", "noise_pa_rthz", "wake_476_ns", "wake_488_ns", "wake_500_ns",
           "fc_ghz", "h_pct", "margin_low_pct", "margin_high_pct", "margin_pct", "swing_mvpp",
           "supply_mw"]
    summ = {nm: dict(sample=nm, status="summary") for nm in ("min", "median", "max")}
    for c in num:
        lo, med, hi = sl.stats([r.get(c) for r in rows])
        summ["min"][c], summ["median"][c], summ["max"][c] = lo, med, hi
    rows.sort(key=lambda r: r["sample"])
    out.rows = list(rows)
    cnt = dict(sample="count", status="summary",
               reason="samples with the figure set to 1, of %d" % len(rows))
    for c in ("band_locked", "locked_476", "locked_488", "locked_500"):
        cnt[c] = sum(1 for r in rows if r.get(c))
    for r in (summ["min"], summ["median"], summ["max"], cnt):
        out.rows.append(r)
    out.write("complete")
    print("band locked in %d of %d samples; h_pct %s; margin_pct %s" % (
        cnt["band_locked"], len(rows), sl.stats([r.get("h_pct") for r in rows]),
        sl.stats([r.get("margin_pct") for r in rows])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
