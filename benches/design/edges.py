#!/usr/bin/env python3
"""edges: bisected locking edges of one code at one corner, against the three-phase figure (R5),
each trial judged on the output and on the tank (R23).

A design script (make edges), not a sign-off bench. For one tank code at one corner
(LEWLOCK_CORNER = tt, ss_cold or ff_hot; EDGE_CODE, default 2) at -10 dBm:

  1. the three-phase figure as the lock bench computes it: EN-rise runs at 4.76, 4.88 and
     5.00 GHz (benches/lock.py's wake_run, noise draw 0), the tank's locked phases, and
     Adler's law solved for fc, H and the margins (lock.adler3);
  2. the reference amplitude a_ref: the tank's mean envelope in one trial run at 4.88 GHz
     (edgetrial.centre_amplitude, the same trial length);
  3. the locking edges bisected to 0.15 % of the input frequency: each trial is
     benches/edgetrial.py's trial of EDGE_T_NS (default 100 ns): EN = 1 from the DC point, the
     tank started at full amplitude by the code pick's 7 mA kick, injection on from t = 0;
     locked when lockfit judges the last 32 output cycles locked (drift <= 2 deg, residual
     <= 3 deg, swing floor) and the tank's envelope over the same window is steady and at
     least half of a_ref (lockfit.tank_check). The lower edge is bracketed by 4.76 GHz
     (locked) and 8 % below it, the upper by 5.00 GHz and 8 % above it; the two bisections
     run side by side (two ngspice runs at a time).

EDGE_CONFIRM (GHz, comma-separated, e.g. "4.33,4.34,5.47,5.48"): no bisection and no
three-phase runs; the centre run (a_ref) and then a trial at each of these points (two at a
time, EDGE_T_NS long, e.g. 200 to confirm the last locked and first unlocked point of each
edge over a longer run), each printed with its verdict and figures. EDGE_A_REF_MV (mV): the
reference amplitude given instead of the centre run, e.g. the model bench's a_centre_v, so that
its trials are confirmed against the same floor.

A long run from full amplitude measures the static lock range (what Adler's H describes);
the lock bench's 40 ns EN-rise runs also need the wake-up to finish, so they are stricter.
Prints "name = number": fosc_ghz, fc_ghz, h_pct, margin_low_pct, margin_high_pct (three-phase),
a_ref_mv (the centre's tank envelope), f_low_ghz, f_high_ghz (bisected edges, the mid-point of
the last bracket), bisect_centre_ghz, bisect_h_pct (half the range over its centre),
bisect_margin_low_pct, bisect_margin_high_pct, the tank figures of the last locked trial of
each edge: tank_low_rel, tank_low_spread_pct, tank_low_trend_pct (tank_high_*; rel = mean
envelope over a_ref), trials, and tank_refused (trials the tank check refused that the output
alone would have passed; each is listed). With EDGE_CONFIRM, per point (4p3300 for 4.33 GHz):
confirm_4p3300_locked, _out_locked (the output's verdict alone), _tank_rel,
_tank_spread_pct, _tank_trend_pct, _drift_deg, and a_ref_mv, t_trial_ns.
bisect is also the edge sweep's (benches/sweeps/edges_power.py): called without a_ref it makes
one centre run per code, injection amplitude and trial length (centre_ref).
Runs in build/edges_<corner>_c<code>/.
"""

import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import edgetrial  # noqa: E402
import lock       # noqa: E402

T_EDGE = float(os.environ.get("EDGE_T_NS", "100")) * 1e-9   # trial run length
REL_TOL = 0.0015         # bisection stops when the bracket is below 0.15 % of f
SPAN = 0.08              # outer bracket: 8 % beyond the band edge
F_CENTRE = lock.F_MID    # a_ref's run: 4.88 GHz, inside every code's range that is kept

_refs = {}
_refs_lock = threading.Lock()


class NoBracket(SystemExit):
    """No bracket for a bisection: the inner point does not lock, or no outer point fails."""


def centre_ref(e, code, amp=lock.A10, t_trial=T_EDGE):
    """a_ref (V) for one code, injection amplitude and trial length: the tank's mean envelope of
    a trial run at F_CENTRE (edgetrial.centre_amplitude), made once per process and key (the
    two sides of a bisection share it). Raises NoBracket when that run gives none (it does not
    lock, or its tank is not steady)."""
    key = (e.get("header") or e.get("models"), e.get("netlist"), e["vdd"], code, amp, t_trial)
    with _refs_lock:
        if key not in _refs:
            tag = "centre_c%d_%dns_%dmv" % (code, round(t_trial * 1e9), round(amp * 1e3))
            _refs[key] = edgetrial.centre_amplitude(e, code, F_CENTRE, t_trial, tag, amp=amp)
        a = _refs[key]
    if a is None:
        raise NoBracket("edges: the centre run at %.2f GHz gives no reference tank amplitude"
                        % (F_CENTRE * 1e-9))
    return a


def bisect(e, code, f_in, f_out, side, amp=lock.A10, trials=None, tol=REL_TOL,
           advance=False, width=1, a_ref=None, t_trial=T_EDGE, details=None):
    """Edge between f_in (locked) and f_out (not locked), to a bracket below tol of f.

    Each trial is edgetrial.trial of t_trial (s) against a_ref (V; None: centre_ref of this
    code, amp and t_trial); a frequency already run is not run again. side names the trials'
    runs; amp: the injection's open-circuit amplitude on each side (V peak; -10 dBm by
    default); trials, when a list, gets each run as (f_in_hz, locked); details, when a list,
    gets (f_in_hz, edgetrial's dict). When f_out still locks the bracket is widened: by
    default f_out moves out by the bracket's width (doubling it, f_in kept); with advance, the
    locked f_out becomes f_in and f_out moves out by the first bracket's width. Raises
    NoBracket when f_in does not lock, four widenings still lock, or a_ref is None and the
    centre run gives none.
    width > 1: each round runs `width` points at once that split the bracket into width + 1
    parts (the first round also runs f_in and f_out with them); the new bracket is the
    innermost unlocked point and the locked point inside it. width = 1 is the plain bisection
    (one run at a time)."""
    if a_ref is None:
        a_ref = centre_ref(e, code, amp, t_trial)
    seen = {}                              # trials have no noise: a frequency (to 1 Hz) is
                                           # run once, e.g. the locked point of a widening

    def t(f, tag):
        if round(f) in seen:
            return seen[round(f)]
        r = edgetrial.trial(e, code, f, tag, t_trial, a_ref, amp=amp)
        seen[round(f)] = r["locked"]
        if trials is not None:
            trials.append((f, r["locked"]))
        if details is not None:
            details.append((f, r))
        return r["locked"]

    def inner(fa, fb, n):
        return [fa + (fb - fa) * (j + 1) / (width + 1) for j in range(n)]

    if width > 1:
        pts = [f_in] + inner(f_in, f_out, width) + [f_out]
        with ThreadPoolExecutor(max_workers=len(pts)) as ex:
            oks = list(ex.map(lambda a: t(a[1], "%s_r0_%d" % (side, a[0])), enumerate(pts)))
        if not oks[0]:
            raise NoBracket("edges: %.3f GHz does not lock; no bracket" % (f_in * 1e-9))
        if False in oks:
            j = oks.index(False)
            f_in, f_out = pts[j - 1], pts[j]
            rnd = 1
        else:
            f_in = f_out if advance else f_in
            f_out, rnd = None, 1
        k = 0
        while f_out is None:
            d = pts[-1] - pts[0]
            f_try = pts[-1] + d if not advance else f_in + d
            if t(f_try, "%s_out%d" % (side, k)):
                pts = [pts[0], f_try]
                f_in = f_try if advance else f_in
                k += 1
                if k > 3:
                    raise NoBracket("edges: no unlocked point found on the %s side" % side)
            else:
                f_out = f_try
        while abs(f_out - f_in) / f_in > tol:
            pts = inner(f_in, f_out, width)
            with ThreadPoolExecutor(max_workers=width) as ex:
                oks = list(ex.map(lambda a: t(a[1], "%s_r%d_%d" % (side, rnd, a[0])),
                                  enumerate(pts)))
            for p_, ok in zip(pts, oks):
                if ok:
                    f_in = p_
                else:
                    f_out = p_
                    break
            rnd += 1
        return 0.5 * (f_in + f_out)

    if not t(f_in, "%s_in" % side):
        raise NoBracket("edges: %.3f GHz does not lock; no bracket" % (f_in * 1e-9))
    k = 0
    while t(f_out, "%s_out%d" % (side, k)):
        d = f_out - f_in                   # still locked: widen the bracket
        if advance:
            f_in = f_out
        f_out += d
        k += 1
        if k > 3:
            raise NoBracket("edges: no unlocked point found on the %s side" % side)
    n = 0
    while abs(f_out - f_in) / f_in > tol:
        f_mid = 0.5 * (f_in + f_out)
        if t(f_mid, "%s_%d" % (side, n)):
            f_in = f_mid
        else:
            f_out = f_mid
        n += 1
    return 0.5 * (f_in + f_out)


def _pct(x):
    return "%.2f" % (100 * x) if x is not None else "nan"


def _tank_lines(name, r):
    return ["%s_rel = %s" % (name, "%.3f" % r["a_rel"] if r["a_rel"] is not None else "nan"),
            "%s_spread_pct = %s" % (name, _pct(r["spread"])),
            "%s_trend_pct = %s" % (name, _pct(r["trend"]))]


def confirm(e, code, points):
    """EDGE_CONFIRM: the centre run (or EDGE_A_REF_MV), then one trial at each point (Hz), two at
    a time."""
    given = os.environ.get("EDGE_A_REF_MV", "").strip()
    a_ref = float(given) * 1e-3 if given else centre_ref(e, code)
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = [(f, ex.submit(edgetrial.trial, e, code, f, "confirm_%dns_%d"
                              % (round(T_EDGE * 1e9), i), T_EDGE, a_ref))
                for i, f in enumerate(points)]
        res = [(f, fu.result()) for f, fu in futs]
    out = ["a_ref_mv = %.2f" % (1e3 * a_ref), "t_trial_ns = %g" % (T_EDGE * 1e9)]
    for f, r in res:
        n = "confirm_%s" % ("%.4f" % (f * 1e-9)).replace(".", "p")
        out += ["%s_locked = %d" % (n, r["locked"]), "%s_out_locked = %d" % (n, r["out_locked"])]
        out += _tank_lines(n + "_tank", r)
        out.append("%s_drift_deg = %s" % (n, "%.3f" % r["drift_deg"]
                                           if r["drift_deg"] is not None else "nan"))
        print("%.4f GHz: %s" % (f * 1e-9, "locked" if r["locked"] else
                                "not locked (%s)" % r["reason"].replace("=", " ")))
    print("\n".join(out))
    return 0


def main():
    code = int(os.environ.get("EDGE_CODE", "2"))
    corner = os.environ.get("LEWLOCK_CORNER", "tt")
    e = lock.env()
    e["rundir"] = os.path.join(ROOT, "build", "edges_%s_c%d" % (corner, code))
    os.makedirs(e["rundir"], exist_ok=True)
    print("edges: code %d at %s, vdd %.2f V, %g ns trials" % (code, corner, e["vdd"],
                                                             T_EDGE * 1e9), flush=True)
    pts = os.environ.get("EDGE_CONFIRM", "").strip()
    if pts:
        return confirm(e, code, [float(x) * 1e9 for x in pts.split(",")])
    f0 = lock.pick_f0(e, code)
    noise = lock.tank_noise(e, code, f0)
    out = ["fosc_ghz = %.4f" % (f0 * 1e-9)]

    with ThreadPoolExecutor(max_workers=2) as ex:
        # three-phase figure (three EN-rise runs, two at a time)
        futs = {f: ex.submit(lock.wake_run, e, code, f, lock.A10, noise, "p3_%d" % i)
                for i, f in enumerate((lock.F_LO, lock.F_MID, lock.F_HI))}
        ref = ex.submit(centre_ref, e, code)      # a_ref's run beside the three-phase runs
        phases = {}
        for f, fu in futs.items():
            res, _, ph = fu.result()
            phases[f] = ph
            print("three-phase run %.2f GHz: %s, tank phase %s" % (
                f * 1e-9, "locked" if res["locked"] else "not locked",
                "%.2f deg" % ph if ph is not None else "-"), flush=True)
        a3 = lock.adler3(phases) if None not in phases.values() else None
        if a3:
            out += ["fc_ghz = %.4f" % (a3["fc"] * 1e-9), "h_pct = %.3f" % (100 * a3["h"]),
                    "margin_low_pct = %.3f" % (100 * a3["m_low"]),
                    "margin_high_pct = %.3f" % (100 * a3["m_high"])]
        else:
            out.append("three-phase: no solution")
        a_ref = ref.result()
        out.append("a_ref_mv = %.2f" % (1e3 * a_ref))
        det = {"lo": [], "hi": []}
        lo = ex.submit(bisect, e, code, lock.F_LO, lock.F_LO * (1 - SPAN), "lo", a_ref=a_ref,
                       details=det["lo"])
        hi = ex.submit(bisect, e, code, lock.F_HI, lock.F_HI * (1 + SPAN), "hi", a_ref=a_ref,
                       details=det["hi"])
        f_lo, f_hi = lo.result(), hi.result()
    fc_b = 0.5 * (f_lo + f_hi)
    out += ["f_low_ghz = %.4f" % (f_lo * 1e-9), "f_high_ghz = %.4f" % (f_hi * 1e-9),
            "bisect_centre_ghz = %.4f" % (fc_b * 1e-9),
            "bisect_h_pct = %.3f" % (100 * (f_hi - f_lo) / 2 / fc_b),
            "bisect_margin_low_pct = %.3f" % (100 * (lock.F_LO - f_lo) / lock.F_LO),
            "bisect_margin_high_pct = %.3f" % (100 * (f_hi - lock.F_HI) / lock.F_HI)]
    for side, name, pick in (("lo", "tank_low", min), ("hi", "tank_high", max)):
        ok = [(f, r) for f, r in det[side] if r["locked"]]
        if ok:
            out += _tank_lines(name, pick(ok, key=lambda x: x[0])[1])
    refused = [(f, r) for side in ("lo", "hi") for f, r in det[side]
               if r["out_locked"] and not r["locked"]]
    for f, r in sorted(refused, key=lambda x: x[0]):
        print("tank refused %.4f GHz (the output locked): %s" % (f * 1e-9, r["reason"]))
    out += ["trials = %d" % (len(det["lo"]) + len(det["hi"])),
            "tank_refused = %d" % len(refused)]
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
