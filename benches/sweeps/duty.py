#!/usr/bin/env python3
"""duty: output duty cycle at each corner, locked at 4.88 GHz (make sweep-duty).

At tt, ss_cold and ff_hot, on the core's extraction, with the code that sign-off's lock bench
keeps at that corner (sweeplib.KEPT_CODE: tt 0, ss_cold 1, ff_hot 0; the code pick is left
out): one 10 ns free-running run (lock.pick_f0) for the noise density's frequency
(lock.tank_noise), then lock.wake_run at 4.88 GHz, -10 dBm, noise draw 0. Over the last 10 ns
of the run (whole output periods between the first and the last rising crossing in that span):
the duty of OUTP (time above VDD/2 over the period), of OUTN, and of the differential v(OUTP) -
v(OUTN) (time above 0). Crossing times are interpolated between samples. The last 2 ns of OUTP,
OUTN at tt are kept for the datasheet's waveform plot in build/sweeps/duty/wave_tt.csv (not
committed).
Results: results/duty.csv; runs in build/sweeps/duty/wN/.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweeplib as sl   # noqa: E402
from sweeplib import lock, lockfit  # noqa: E402

T_WIN = 10e-9
COLS = ["corner", "code", "vdd", "locked", "duty_outp_pct", "duty_outn_pct", "duty_diff_pct",
        "periods", "swing_mvpp", "supply_mw", "status", "reason"]


def crossings(t, v, rising):
    if rising:
        i = np.nonzero((v[:-1] < 0.0) & (v[1:] >= 0.0))[0]
    else:
        i = np.nonzero((v[:-1] >= 0.0) & (v[1:] < 0.0))[0]
    return t[i] + (t[i + 1] - t[i]) * (-v[i]) / (v[i + 1] - v[i])


def duty(t, v, t0):
    """Fraction of time v > 0 over whole periods after t0 (first to last rising crossing)."""
    r = crossings(t, v, True)
    f = crossings(t, v, False)
    r = r[r >= t0]
    if r.size < 3:
        return None, 0
    f = f[(f > r[0]) & (f < r[-1])]
    high = 0.0
    for k in range(r.size - 1):
        fk = f[(f > r[k]) & (f < r[k + 1])]
        if fk.size != 1:
            return None, 0                    # not one fall per period: no clean duty
        high += fk[0] - r[k]
    return high / (r[-1] - r[0]), r.size - 1


def one(folder, corner):
    e = sl.corner_env(corner, folder)
    code = sl.KEPT_CODE[corner]
    row = dict(corner=corner, code=code, vdd=e["vdd"], status="ok", reason="")
    try:
        f0 = lock.pick_f0(e, code)
        if f0 is None:
            row.update(status="no_oscillation", locked=False, reason="code did not oscillate")
            return row
        noise = lock.tank_noise(e, code, f0)
        tag = "%s_488" % corner
        res, figs, _ = lock.wake_run(e, code, lock.F_MID, lock.A10, noise, tag)
    except lock.SimError as err:
        row.update(status="sim_failed", locked=False, reason=str(err))
        return row
    row.update(locked=res["locked"], swing_mvpp=figs.get("swing_mvpp"),
               supply_mw=figs.get("supply_mw"))
    if not res["locked"]:
        row.update(status="not_locked", reason=res["reason"])
    path = os.path.join(folder, "run_%s.txt" % tag)
    d = np.loadtxt(path)
    t, vp, vn = d[:, 0], d[:, 1], d[:, 3]
    tstop = lock.T_EN + lock.T_RUN
    t0 = tstop - T_WIN
    dp, n = duty(t, vp - e["vdd"] / 2, t0)
    dn, _ = duty(t, vn - e["vdd"] / 2, t0)
    dd, _ = duty(t, vp - vn, t0)
    row.update(duty_outp_pct=100 * dp if dp is not None else None,
               duty_outn_pct=100 * dn if dn is not None else None,
               duty_diff_pct=100 * dd if dd is not None else None, periods=n)
    if None in (dp, dn, dd):
        row["status"] = "no_duty"
        row["reason"] = (row["reason"] + "; " if row["reason"] else "") + \
            "an output did not cross its threshold once each way per period"
    if corner == "tt":
        keep = t >= tstop - 2e-9
        with open(os.path.join(os.path.dirname(folder), "wave_tt.csv"), "w") as fh:
            fh.write("# OUTP, OUTN, last 2 ns of the 4.88 GHz run at tt (code %d, -10 dBm, "
                     "extracted core); written by benches/sweeps/duty.py\nt_ns,outp_v,outn_v\n"
                     % sl.KEPT_CODE["tt"])
            for a, b, c in zip(t[keep], vp[keep], vn[keep]):
                fh.write("%.5f,%.4f,%.4f\n" % (a * 1e9, b, c))
    return row


def main():
    sl.check_netlist()
    corners = sl.sweep_corners()
    base = os.path.join(sl.ROOT, "build", "sweeps", "duty")
    out = sl.Csv("results/duty.csv", "sweep-duty", "benches/sweeps/duty.py", COLS,
                 sl.CORNERS_TEXT,
                 sl.NETLIST_TEXT,
                 [sl.KEPT_CODE_TEXT,
                  "run: lock.wake_run at 4.88 GHz, -10 dBm, noise draw 0; duty over whole "
                  "periods of the last 10 ns: OUTP and OUTN above VDD/2, differential above 0",
                  "the buffer's own aim: 45-55 % (no row of the specification judges duty)"])
    pool = sl.Workers(base, 3)
    futs = [pool.submit(one, c) for c in corners]
    for fu in futs:
        out.add(fu.result())
    out.write("complete")
    print(open(out.path).read())
    return 0


if __name__ == "__main__":
    sys.exit(main())
