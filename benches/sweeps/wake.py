#!/usr/bin/env python3
"""wake: wake-up with EN stepped over one output period, both band edges (make sweep-wake; R24,
R27 in the review table).

1. Corners. At tt, ss_cold and ff_hot, on the core's extraction, with the code that sign-off's
   lock bench keeps at that corner (sweeplib.KEPT_CODE: tt 0, ss_cold 1, ff_hot 0; the code
   pick is left out): one 10 ns free-running run of that code (lock.pick_f0) gives f0 for the
   noise density (lock.tank_noise), then lock.wake_run at 4.76 and 5.00 GHz, -10 dBm, for EN phases
   k = 0..15: EN rises at T_EN + k / 16 x (2 / f_in) (lock.en_time; the injection starts at
   phase 0 at t = 0), each with noise draw k (numpy seed (4242, k, 0), as the lock bench draws
   it at a corner). Phase 0 is the lock bench's run 0 exactly; its runs 1 and 2 sit at 1/3 and
   2/3 of the period, between the sweep's phases, with the sweep's draws 1 and 2.
2. Mismatch at ss_cold (R27). Samples K = 1..8 (as sign-off's: the kit's mismatch on,
   `.option seed=K`, sweeplib.sample_env on the ss_cold header), code 1 (kept at ss_cold),
   each with its own f0 of that code and its noise density, at both band edges and
   SWEEP_MM_PHASES EN phases (default 2: EN at T_EN and T_EN + 1/2 x (2 / f_in), the two
   phases furthest apart, noise draw j with the sample's seed, (4242, j, K)). Cost: a 41 ns
   wake run takes 80-105 s
   of one core on this machine, so the corners' 96 runs alone take about 50 minutes with three
   at once (SWEEP_SLOTS=3); two phases add 32 runs and 16 short ones, about 20 minutes. Each
   further phase adds about 9 minutes.
Per run: locked and wake_ns (lockfit: the first crossing after the last one more than 10 deg
from the final phase, mod 180, measured from that run's own EN rise); for the samples also
late_dev_deg, the largest output phase error (against the last crossing's phase, mod 180) at
crossings later than T_LATE = 15 ns after EN: over 10 deg is a slow phase settling (a phase
still out of band long after the corner runs have all settled, 5-8 ns).
Summary rows, corners (phase = worst, median, locked): per corner and edge, worst and median
wake against the specification's 20 ns, and the count locked. Samples (phase = worst): per
sample and edge the worst wake and the largest late_dev_deg (reason names a slow settling), and
over all samples per edge the worst, the median and the count locked.
The output phase against time of phase 0 at each corner and edge is kept for the plot in
build/sweeps/wake/phase_<corner>_<edge>.csv, and that of every sample run with a slow settling
in build/sweeps/wake/phase_ss_cold_s<K>_<edge>_p<j>.csv (neither committed).
Results: results/wake.csv (corners), results/wake_mismatch_ss_cold.csv (samples); runs in
build/sweeps/wake/wN/. SWEEP_PHASES and SWEEP_MM_PHASES set the phase counts, SWEEP_MM_SAMPLES
the samples (0: none), SWEEP_CORNERS the corners. Rows are recorded as their runs end, so a
stopped sweep keeps every finished run in its CSVs; SWEEP_RESUME=1 takes each run that a stopped
sweep finished from its files (earlier_run) instead of running it again (the code picks and
noise runs are made again: they are short).
"""

import glob
import os
import statistics
import sys
from concurrent.futures import as_completed

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweeplib as sl   # noqa: E402
from sweeplib import lock, lockfit  # noqa: E402

EDGES = ((lock.F_LO, "476"), (lock.F_HI, "500"))
LIMIT_NS = 20.0
MM_CORNER = "ss_cold"
T_LATE = 15.0            # ns after EN: a phase still off by > 10 deg here settles slowly
BASE = os.path.join(sl.ROOT, "build", "sweeps", "wake")
RESUME = bool(os.environ.get("SWEEP_RESUME"))
BAND = lockfit.WAKE_BAND_DEG
COLS = ["corner", "code", "f_in_ghz", "phase", "en_ns", "draw", "locked", "wake_ns",
        "swing_mvpp", "status", "reason"]
MM_COLS = ["sample", "code", "fosc_ghz", "f_in_ghz", "phase", "en_ns", "draw", "locked",
           "wake_ns", "late_dev_deg", "swing_mvpp", "status", "reason"]


def setup(folder, corner, sample=None):
    """f0 and the tank's noise of the kept code at a corner, or in mismatch sample `sample`."""
    if sample is None:
        e = sl.corner_env(corner, os.path.join(folder, corner))
    else:
        e = sl.sample_env(sample, os.path.join(folder, "s%d" % sample), corner)
    code = sl.KEPT_CODE[corner]
    f0 = lock.pick_f0(e, code)
    if f0 is None:
        raise lock.SimError("%s: code %d did not oscillate in the code-pick run" % (
            corner if sample is None else "sample %d" % sample, code))
    return code, f0, lock.tank_noise(e, code, f0)


def write_trace(path, what, t, d):
    with open(path, "w") as fh:
        fh.write("# output phase against half the input, relative to the final phase "
                 "(deg, mod 180), %s; written by benches/sweeps/wake.py\nt_ns,phase_deg\n" % what)
        for a, b in zip(t, d):
            fh.write("%.4f,%.3f\n" % (a, b))


def earlier_run(name, sample, noise, f, k, t_en):
    """With SWEEP_RESUME set: a complete run of this name left by a stopped sweep in
    build/sweeps/wake/wN/ (or wN/s<K>/): its deck holds the same EN rise and the same noise
    tones (density, draw, sample, run length), its log exists (lock.run writes it once ngspice
    has ended) with no error, and its data reach tstop. Returns (lockfit result, figures, data
    path), judged as lock.wake_run judges its own run, or None."""
    if not RESUME:
        return None
    sub = "" if sample is None else "s%d" % sample
    en = "Ven en 0 pwl(0 0 %.8g 0 %.8g {vdd})" % (t_en, t_en + 50e-12)
    tones = lock.noise_tones(noise, t_en + lock.T_RUN, sample or 0, k)
    for sp in sorted(glob.glob(os.path.join(BASE, "w*", sub, "run_%s.sp" % name))):
        stem = sp[:-3]
        if not (os.path.isfile(stem + ".log") and os.path.isfile(stem + ".txt")):
            continue
        with open(sp) as fh:
            deck = fh.read()
        if en not in deck or tones not in deck:
            continue
        with open(stem + ".log") as fh:
            text = fh.read()
        if lockfit.log_errors(text) or any(ln.lower().startswith("error")
                                           for ln in text.splitlines()):
            continue
        t, v = lockfit.load_wrdata(stem + ".txt")
        res = lockfit.fit(t, v, f, t_en + lock.T_RUN, t_en=t_en, log_text=text)
        figs = {}
        for ln in text.splitlines():
            if ln.startswith("run_") and " = " in ln:
                a, b = ln.split(" = ")
                figs[a[4:]] = float(b)
        return res, figs, stem + ".txt"
    return None


def one(folder, corner, code, noise, f, tag, k, nph, sample=None):
    """One EN-rise run: EN phase k of nph, noise draw k."""
    t_en = lock.en_time(f, k, nph)
    if sample is None:
        e = sl.corner_env(corner, folder)
        row = dict(corner=corner)
        name = "%s_%s_p%02d" % (corner, tag, k)
    else:
        e = sl.sample_env(sample, os.path.join(folder, "s%d" % sample), corner)
        row = dict(sample=sample)
        name = "%s_s%d_%s_p%02d" % (corner, sample, tag, k)
    row.update(code=code, f_in_ghz=f * 1e-9, phase=k, en_ns=t_en * 1e9, draw=k, status="ok",
               reason="")
    data = os.path.join(e["rundir"], "run_%s.txt" % name)
    prev = earlier_run(name, sample, noise, f, k, t_en)
    if prev:
        res, figs, data = prev
        row["resumed"] = True
    else:
        try:
            res, figs, _ = lock.wake_run(e, code, f, lock.A10, noise, name, k, t_en=t_en)
        except lock.SimError as err:
            row.update(status="sim_failed", reason=str(err), locked=False)
            return row
    row["locked"] = res["locked"]
    row["swing_mvpp"] = figs.get("swing_mvpp")
    if res["locked"]:
        row["wake_ns"] = res["wake_ns"]
    else:
        row.update(status="not_locked", reason=res["reason"])
    try:
        t, d = sl.phase_trace(data, f, t_en)
    except (ValueError, IndexError):          # no crossings after EN
        t, d = [], []
    top = os.path.dirname(folder)
    if sample is None:
        if k == 0:
            write_trace(os.path.join(top, "phase_%s_%s.csv" % (corner, tag)),
                        "%s, code %d, %.2f GHz, EN phase 0, draw 0" % (corner, code, f * 1e-9),
                        t, d)
        return row
    late = [abs(x) for a, x in zip(t, d) if a > T_LATE]
    row["late_dev_deg"] = max(late) if late else None
    if late and max(late) > BAND:
        write_trace(os.path.join(top, "phase_%s_s%d_%s_p%d.csv" % (corner, sample, tag, k)),
                    "%s sample %d, code %d, %.2f GHz, EN phase %d/%d, draw %d" % (
                        corner, sample, code, f * 1e-9, k, nph, k), t, d)
    return row


def corner_summary(out, rows, corners, nph):
    for c in corners:
        for f, tag in EDGES:
            rs = [r for r in rows if r["corner"] == c and r.get("f_in_ghz") == f * 1e-9]
            if not rs:
                continue
            w = [r["wake_ns"] for r in rs if r.get("locked")]
            nl = sum(1 for r in rs if r.get("locked"))
            worst = max(w) if w and nl == len(rs) else None
            meets = worst is not None and worst <= LIMIT_NS
            kw = max(rs, key=lambda r: r.get("wake_ns") or -1.0)["phase"] if w else None
            base_row = dict(corner=c, code=rs[0]["code"], f_in_ghz=f * 1e-9, status="summary")
            out.rows.append(dict(base_row, phase="worst", locked=nl == len(rs), wake_ns=worst,
                                 reason="%s the specification's 20 ns over %d EN phases%s" % (
                                     "meets" if meets else "misses", len(rs),
                                     "; worst at phase %s" % kw if worst is not None else "")))
            out.rows.append(dict(base_row, phase="median", wake_ns=statistics.median(w)
                                 if w else None, locked=nl == len(rs)))
            out.rows.append(dict(base_row, phase="locked", locked=nl == len(rs),
                                 reason="%d of %d EN phases locked" % (nl, len(rs))))


def mm_summary(out, rows, samples):
    for s in samples:
        for f, tag in EDGES:
            rs = [r for r in rows if r["sample"] == s and r.get("f_in_ghz") == f * 1e-9]
            if not rs:
                continue
            w = [r["wake_ns"] for r in rs if r.get("locked")]
            nl = sum(1 for r in rs if r.get("locked"))
            dev = [r["late_dev_deg"] for r in rs if r.get("late_dev_deg") is not None]
            slow = [r["phase"] for r in rs if (r.get("late_dev_deg") or 0.0) > BAND]
            worst = max(w) if w and nl == len(rs) else None
            note = ["%d of %d EN phases locked" % (nl, len(rs))]
            if slow:
                note.append("slow phase settling at phase %s (more than %g deg off after %g ns)"
                            % (",".join(str(p) for p in slow), BAND, T_LATE))
            out.rows.append(dict(sample=s, code=rs[0]["code"], fosc_ghz=rs[0].get("fosc_ghz"),
                                 f_in_ghz=f * 1e-9, phase="worst", locked=nl == len(rs),
                                 wake_ns=worst, late_dev_deg=max(dev) if dev else None,
                                 status="summary", reason="; ".join(note)))
    for f, tag in EDGES:
        rs = [r for r in rows if r.get("f_in_ghz") == f * 1e-9]
        if not rs:
            continue
        w = [r["wake_ns"] for r in rs if r.get("locked")]
        nl = sum(1 for r in rs if r.get("locked"))
        worst = max(w) if w and nl == len(rs) else None
        meets = worst is not None and worst <= LIMIT_NS
        base = dict(sample="all", code=rs[0]["code"], f_in_ghz=f * 1e-9, status="summary")
        out.rows.append(dict(base, phase="worst", locked=nl == len(rs), wake_ns=worst,
                             reason="%s the specification's 20 ns over %d runs (%d samples)" % (
                                 "meets" if meets else "misses", len(rs), len(samples))))
        out.rows.append(dict(base, phase="median", locked=nl == len(rs),
                             wake_ns=statistics.median(w) if w else None))
        out.rows.append(dict(base, phase="locked", locked=nl == len(rs),
                             reason="%d of %d runs locked" % (nl, len(rs))))


def main():
    sl.check_netlist()
    nph = int(os.environ.get("SWEEP_PHASES", "16"))
    mm_nph = int(os.environ.get("SWEEP_MM_PHASES", "2"))
    nsamp = int(os.environ.get("SWEEP_MM_SAMPLES", "8"))
    corners = [c for c in sl.sweep_corners() if c]
    samples = list(range(1, nsamp + 1))
    netlist = sl.NETLIST_TEXT
    runs_text = ("runs: lock.wake_run, -10 dBm, 40 ns after EN; EN phase k of %d: EN rises at "
                 "1 ns + k/%d x (2 / f_in) (lock.en_time), the injection from phase 0 at t = 0; "
                 "noise draw k")
    out = sl.Csv("results/wake.csv", "sweep-wake", "benches/sweeps/wake.py", COLS,
                 sl.CORNERS_TEXT, netlist,
                 [sl.KEPT_CODE_TEXT,
                  (runs_text % (nph, nph)) + " (numpy seed (4242, k, 0), as the lock bench at a "
                  "corner); wake_ns from each run's own EN, the first crossing after the last "
                  "one more than 10 deg (mod 180) from the final phase (lockfit)",
                  "summary rows (phase = worst, median, locked): per corner and edge, against "
                  "the specification's 20 ns; swing_mvpp: differential output over the last 5 ns"])
    mm = None
    if samples:
        mm = sl.Csv("results/wake_mismatch_ss_cold.csv", "sweep-wake", "benches/sweeps/wake.py",
                    MM_COLS, "ss_cold (ss, res/cap high, 1.71 V, -40 C)", netlist,
                    ["mismatch: kit mismatch as sign-off's sample headers (MC_MM_SWITCH=1, "
                     ".option seed=K) on the ss_cold header, samples 1..%d" % nsamp,
                     "code %d throughout (kept at ss_cold; the code pick is left out); per "
                     "sample a 10 ns free-running run of code %d gives f0 (fosc_ghz) for the "
                     "noise density" % (sl.KEPT_CODE[MM_CORNER], sl.KEPT_CODE[MM_CORNER]),
                     (runs_text % (mm_nph, mm_nph)) + " (numpy seed (4242, k, K)); wake_ns as "
                     "in results/wake.csv",
                     "late_dev_deg: largest output phase error (against the last crossing, mod "
                     "180) after %g ns from EN; above 10 deg a slow phase settling" % T_LATE,
                     "summary rows (phase = worst): per sample and edge the worst wake and "
                     "late_dev_deg; sample = all: worst, median, locked over the samples"])
    pool = sl.Workers(BASE, 6)
    setups = [(c, None, pool.submit(setup, c)) for c in corners]
    setups += [(MM_CORNER, s, pool.submit(setup, MM_CORNER, s)) for s in samples]
    futs = {}
    for c, s, fu in setups:
        dest = out if s is None else mm
        try:
            code, f0, noise = fu.result()
        except lock.SimError as err:
            row = dict(code=sl.KEPT_CODE[c], status="sim_failed", reason=str(err))
            row.update(dict(corner=c) if s is None else dict(sample=s))
            dest.add(row)
            continue
        print("%s%s: code %d, f0 %.4f GHz, noise %.2f pA/rtHz" % (
            c, "" if s is None else " sample %d" % s, code, f0 * 1e-9, noise.density * 1e12),
            flush=True)
        n = nph if s is None else mm_nph
        for k in range(n):
            for f, tag in EDGES:
                futs[pool.submit(one, c, code, noise, f, tag, k, n, s)] = (s, f0)
    rows, mm_rows = [], []
    for fu in as_completed(futs):         # each row is recorded as soon as its run ends
        s, f0 = futs[fu]
        r = fu.result()
        if s is None:
            rows.append(r)
            out.add(r)
            who = r["corner"]
        else:
            r["fosc_ghz"] = f0 * 1e-9
            mm_rows.append(r)
            mm.add(r)
            who = "%s sample %d" % (MM_CORNER, s)
        print("%s %.2f GHz phase %d: %s %s" % (who, r["f_in_ghz"], r["phase"], r["status"],
                                               sl.fmt(r.get("wake_ns"))), flush=True)
    order = {c: i for i, c in enumerate(corners)}
    rows.sort(key=lambda r: (order[r["corner"]], r["phase"], r["f_in_ghz"]))
    mm_rows.sort(key=lambda r: (r["sample"], r["phase"], r["f_in_ghz"]))
    for csv_, rs in ((out, rows), (mm, mm_rows)):
        nres = sum(1 for r in rs if r.get("resumed"))
        if csv_ is not None and nres:
            csv_.meta.append("resumed: %d of %d runs taken from the files of a stopped run of "
                             "this sweep (SWEEP_RESUME; same EN rise and noise tones in the "
                             "deck, log complete), judged again by lockfit" % (nres, len(rs)))
    out.rows = list(rows)
    corner_summary(out, rows, corners, nph)
    out.write("complete")
    print(open(out.path).read())
    if mm is not None:
        mm.rows = list(mm_rows)
        mm_summary(mm, mm_rows, samples)
        mm.write("complete")
        print(open(mm.path).read())
    return 0


if __name__ == "__main__":
    sys.exit(main())
