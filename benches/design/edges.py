#!/usr/bin/env python3
"""edges: bisected locking edges of one code at one corner, against the three-phase figure (R5).

A design script (make edges), not a sign-off bench. For one tank code at one corner
(LEWLOCK_CORNER = tt, ss_cold or ff_hot; EDGE_CODE, default 2) at -10 dBm:

  1. the three-phase figure as the lock bench computes it: EN-rise runs at 4.76, 4.88 and
     5.00 GHz (benches/lock.py's wake_run, noise draw 0), the tank's locked phases, and
     Adler's law solved for fc, H and the margins (lock.adler3);
  2. the locking edges bisected to 0.15 % of the input frequency: each trial is a 100 ns run
     with EN = 1 from the DC point, the tank started at full amplitude by the code pick's 7 mA
     kick, injection on from t = 0; locked when lockfit judges the last 32 output cycles
     locked (drift <= 2 deg, residual <= 3 deg, swing floor). The lower edge is bracketed by
     4.76 GHz (locked) and 8 % below it, the upper by 5.00 GHz and 8 % above it; the two
     bisections run side by side (two ngspice runs at a time).

A long run from full amplitude measures the static lock range (what Adler's H describes);
the lock bench's 40 ns EN-rise runs also need the wake-up to finish, so they are stricter.
Prints "name = number": f_low_ghz, f_high_ghz (bisected edges, the mid-point of the last
bracket), bisect_margin_low_pct, bisect_margin_high_pct, bisect_h_pct (half the range over
its centre), and the three-phase fc_ghz, h_pct, margin_low_pct, margin_high_pct.
Runs in build/edges_<corner>_c<code>/.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lock      # noqa: E402
import lockfit   # noqa: E402

T_EDGE = 100e-9          # trial run length
REL_TOL = 0.0015         # bisection stops when the bracket is below 0.15 % of f
SPAN = 0.08              # outer bracket: 8 % beyond the band edge


class NoBracket(SystemExit):
    """No bracket for a bisection: the inner point does not lock, or no outer point fails."""


def trial(e, code, fin, tag, amp=lock.A10):
    """One edge trial: True when locked over the last 32 cycles of a 100 ns run.

    amp: the injection's open-circuit amplitude on each side (V peak; -10 dBm by default)."""
    name = "edge_%s" % tag
    data = os.path.join(e["rundir"], name + ".txt")
    deck = ("edge trial %s\n%s\nIkick tn tp pwl(0 7m 10p 0)\n.control\nset num_threads=1\n"
            "save outp outn\ntran %g %g\nwrdata %s v(outp) v(outn)\n.endc\n.end\n" % (
                tag, lock.circuit(e, code, fin, amp, "dc {vdd}"), lock.TMAX, T_EDGE, data))
    text = lock.run(e, name, deck)
    t, v = lockfit.load_wrdata(data)
    res = lockfit.fit(t, v, fin, T_EDGE, t_en=0.0, log_text=text)
    print("  %.4f GHz: %s" % (fin * 1e-9, "locked" if res["locked"] else
                               "not locked (%s)" % res["reason"].split(";")[0]), flush=True)
    return res["locked"]


def bisect(e, code, f_in, f_out, side, amp=lock.A10, trials=None, tol=REL_TOL,
           advance=False, width=1):
    """Edge between f_in (locked) and f_out (not locked), to a bracket below tol of f.

    side names the trials' runs; amp as in trial(); trials, when a list, gets each trial as
    (f_in_hz, locked). When f_out still locks the bracket is widened: by default f_out moves
    out by the bracket's width (doubling it, f_in kept); with advance, the locked f_out becomes
    f_in and f_out moves out by the first bracket's width. Raises NoBracket when f_in does not
    lock or four widenings still lock.
    width > 1: each round runs `width` points at once that split the bracket into width + 1
    parts (the first round also runs f_in and f_out with them); the new bracket is the
    innermost unlocked point and the locked point inside it. width = 1 is the plain bisection
    (one run at a time)."""
    def t(f, tag):
        ok = trial(e, code, f, tag, amp)
        if trials is not None:
            trials.append((f, ok))
        return ok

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


def main():
    code = int(os.environ.get("EDGE_CODE", "2"))
    corner = os.environ.get("LEWLOCK_CORNER", "tt")
    e = lock.env()
    e["rundir"] = os.path.join(ROOT, "build", "edges_%s_c%d" % (corner, code))
    os.makedirs(e["rundir"], exist_ok=True)
    print("edges: code %d at %s, vdd %.2f V" % (code, corner, e["vdd"]), flush=True)
    f0 = lock.pick_f0(e, code)
    noise = lock.tank_noise(e, code, f0)
    out = ["fosc_ghz = %.4f" % (f0 * 1e-9)]

    with ThreadPoolExecutor(max_workers=2) as ex:
        # three-phase figure (three EN-rise runs, two at a time)
        futs = {f: ex.submit(lock.wake_run, e, code, f, lock.A10, noise, "p3_%d" % i)
                for i, f in enumerate((lock.F_LO, lock.F_MID, lock.F_HI))}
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
        lo = ex.submit(bisect, e, code, lock.F_LO, lock.F_LO * (1 - SPAN), "lo")
        hi = ex.submit(bisect, e, code, lock.F_HI, lock.F_HI * (1 + SPAN), "hi")
        f_lo, f_hi = lo.result(), hi.result()
    fc_b = 0.5 * (f_lo + f_hi)
    out += ["f_low_ghz = %.4f" % (f_lo * 1e-9), "f_high_ghz = %.4f" % (f_hi * 1e-9),
            "bisect_centre_ghz = %.4f" % (fc_b * 1e-9),
            "bisect_h_pct = %.3f" % (100 * (f_hi - f_lo) / 2 / fc_b),
            "bisect_margin_low_pct = %.3f" % (100 * (lock.F_LO - f_lo) / lock.F_LO),
            "bisect_margin_high_pct = %.3f" % (100 * (f_hi - lock.F_HI) / lock.F_HI)]
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
