#!/usr/bin/env python3
"""plots: the datasheet's curves as small PNGs in doc/ (make plots; matplotlib, not used by CI).

  doc/lock_range.png      locking edges against injection power (results/edges_tt.csv,
                          make sweep-edges), with the three-phase fit at -10 dBm
                          (results/phase_noise.csv, make pnoise)
  doc/wake_phase.png      output phase against time after EN, draw 0 at each corner and band
                          edge (build/sweeps/wake/phase_*.csv, make sweep-wake)
  doc/output_waveform.png OUTP and OUTN locked at 4.88 GHz, tt (build/sweeps/duty/wave_tt.csv,
                          make sweep-duty)
  doc/mismatch.png        H and margin over the mismatch samples (results/mismatch_tt.csv,
                          make sweep-mismatch)
A missing input stops the script with an error naming the make target that writes it; each
picture says in its title which run it comes from.
"""

import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(DOC)
SIZE, DPI = (5.2, 3.3), 100


def need(path, target):
    p = os.path.join(ROOT, path)
    if not os.path.isfile(p):
        raise SystemExit("plots: no %s (make %s writes it)" % (path, target))
    return p


def read_csv(path, target):
    with open(need(path, target)) as fh:
        lines = [ln for ln in fh if not ln.startswith("#")]
    return list(csv.DictReader(lines))


def meta(path):
    with open(os.path.join(ROOT, path)) as fh:
        m = {}
        for ln in fh:
            if not ln.startswith("#"):
                break
            k, _, v = ln[2:].strip().partition(" ")
            m.setdefault(k, v)
    return m


def num(x):
    return float(x) if x not in ("", None) else None


def save(fig, name):
    path = os.path.join(DOC, name)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print("wrote doc/%s (%.0f kB)" % (name, os.path.getsize(path) / 1024))


def lock_range():
    src = "results/edges_tt.csv"
    rows = [r for r in read_csv(src, "sweep-edges") if r["status"] == "ok"]
    if not rows:
        raise SystemExit("plots: no bisected edges in %s" % src)
    d = [num(r["dbm"]) for r in rows]
    fig, ax = plt.subplots(figsize=SIZE)
    ax.axhspan(4.76, 5.00, color="0.88", label="band 4.76-5.00 GHz (-10 dBm)")
    ax.plot([-16, -16], [4.82, 4.96], color="0.5", lw=4, label="stretch 4.82-4.96 GHz (-16 dBm)")
    ax.plot(d, [num(r["f_low_ghz"]) for r in rows], "o-", label="lower edge")
    ax.plot(d, [num(r["f_high_ghz"]) for r in rows], "s-", label="upper edge")
    # the EN-rise three-phase fit at -10 dBm, tt, code 1, extracted: the lock bench's three runs
    # as make pnoise made them (results/phase_noise.csv, rows fc and h)
    fit = {r["quantity"]: num(r["value"]) for r in read_csv("results/phase_noise.csv", "pnoise")}
    fc, h = fit["fc"], fit["h"] / 100.0
    ax.errorbar([-10.3], [fc], yerr=[[fc * h], [fc * h]], fmt="k_", capsize=3, lw=1,
                label="three-phase fit, EN-rise runs (lock bench)")
    ax.set_xlabel("injection power, available (dBm)")
    ax.set_ylabel("input frequency (GHz)")
    ax.set_title("Lock range, code 1, tt, extracted (sweep-edges, %s)"
                 % meta(src).get("date", "?").split()[0], fontsize=9)
    lo, hi = ax.get_ylim()
    ax.set_ylim(lo, hi + 0.45 * (hi - lo))
    ax.legend(fontsize=6, loc="upper left", ncol=2)
    ax.grid(alpha=0.3)
    save(fig, "lock_range.png")


def wake_phase():
    fig, ax = plt.subplots(figsize=SIZE)
    colours = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C2"}
    for corner, col in colours.items():
        for edge, ls in (("476", "-"), ("500", "--")):
            p = need("build/sweeps/wake/phase_%s_%s.csv" % (corner, edge), "sweep-wake")
            t, ph = [], []
            with open(p) as fh:
                for ln in fh:
                    if ln[0].isdigit() or ln[0] == "-":
                        a, b = ln.split(",")
                        t.append(float(a))
                        ph.append(float(b))
            ax.plot(t, ph, ls, color=col, lw=1,
                    label="%s, %s GHz" % (corner, "4.76" if edge == "476" else "5.00"))
    ax.axhspan(-10, 10, color="0.88")
    ax.axvline(20, color="k", lw=0.8)
    ax.text(20.3, 60, "20 ns", fontsize=7)
    ax.set_xlim(0, 25)
    ax.set_ylim(-90, 90)
    ax.set_xlabel("time after EN (ns)")
    ax.set_ylabel("output phase - final (deg, mod 180)")
    ax.set_title("Wake-up, -10 dBm, draw 0, extracted (sweep-wake, %s)"
                 % meta("results/wake.csv").get("date", "?").split()[0], fontsize=9)
    ax.legend(fontsize=6, ncol=3, loc="lower right")
    ax.grid(alpha=0.3)
    save(fig, "wake_phase.png")


def waveform():
    p = need("build/sweeps/duty/wave_tt.csv", "sweep-duty")
    t, vp, vn = [], [], []
    with open(p) as fh:
        for ln in fh:
            if ln[0].isdigit():
                a, b, c = ln.split(",")
                t.append(float(a))
                vp.append(float(b))
                vn.append(float(c))
    t0 = t[0]
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot([x - t0 for x in t], vp, label="OUTP")
    ax.plot([x - t0 for x in t], vn, label="OUTN")
    ax.set_xlabel("time (ns, last 2 ns of a 41 ns run)")
    ax.set_ylabel("V")
    ax.set_title("Output at 4.88 GHz, -10 dBm, tt, 50 fF (sweep-duty, %s)"
                 % meta("results/duty.csv").get("date", "?").split()[0], fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    save(fig, "output_waveform.png")


def mismatch():
    src = "results/mismatch_tt.csv"
    rows = [r for r in read_csv(src, "sweep-mismatch") if r["sample"].isdigit()]
    h = [num(r["h_pct"]) for r in rows if num(r["h_pct"]) is not None]
    m = [num(r["margin_pct"]) for r in rows if num(r["margin_pct"]) is not None]
    fig, ax = plt.subplots(figsize=SIZE)
    ax.hist(h, bins=15, alpha=0.7, label="half-width H (%)")
    ax.hist(m, bins=15, alpha=0.7, label="worse-edge margin (%)")
    ax.axvline(6.0, color="C0", lw=0.8, ls="--")
    ax.axvline(1.0, color="C1", lw=0.8, ls="--")
    ax.set_xlabel("% (dashed: project rows, H >= 6 %, margin >= 1 %)")
    ax.set_ylabel("samples")
    ax.set_title("Mismatch, %d samples, tt, code 1 (sweep-mismatch, %s)"
                 % (len(rows), meta(src).get("date", "?").split()[0]), fontsize=9)
    ax.legend(fontsize=7)
    save(fig, "mismatch.png")


def main(argv):
    which = argv[1:] or ["lock_range", "wake_phase", "waveform", "mismatch"]
    fns = dict(lock_range=lock_range, wake_phase=wake_phase, waveform=waveform,
               mismatch=mismatch)
    for w in which:
        fns[w]()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
