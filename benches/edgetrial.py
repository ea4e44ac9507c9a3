#!/usr/bin/env python3
"""edgetrial: the locking-edge trial shared by the model bench (benches/model.py) and make edges
(benches/design/edges.py); R23 in the review table.

A trial is one ngspice run of t_trial from full amplitude: EN = 1 from the DC point, the tank
started by the code pick's 7 mA kick in the primary at t = 0, injection on from t = 0 (amp, the
open-circuit peak of each side; -10 dBm by default), the time step capped at lock.TMAX. It saves
v(OUTP) v(OUTN) and v(TP) v(TN) (two wrdata files). It is locked only when both
  - lockfit.fit locks on the output v(OUTP) - v(OUTN) over the last 32 output cycles (drift,
    residual, swing floor, the log and tstop checks), and
  - lockfit.tank_check passes on the tank's v(TP) - v(TN) over the same window (the window's
    first to last crossing): the envelope steady and its mean at least half of a_ref.
a_ref is the tank's mean envelope over the window of a locked run at the code's centre, from
centre_amplitude (one such run, no amplitude judgement, the same t_trial).

Every ngspice run goes through lock.run (the model bench counts its runs by wrapping it). Each
trial prints one line: tag, frequency, verdict (and the first reason when not locked), the
tank's mean envelope against a_ref, its spread and trend.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import lock      # noqa: E402
import lockfit   # noqa: E402


def _run(e, code, fin, tag, t_trial, amp):
    """The trial's run: (lockfit result on the output, t, v_tank, log text)."""
    name = "trial_%s" % tag
    data = os.path.join(e["rundir"], name + ".txt")
    tank = os.path.join(e["rundir"], name + "_tank.txt")
    deck = ("edge trial %s\n%s\nIkick tn tp pwl(0 7m 10p 0)\n.control\nset num_threads=1\n"
            "save outp outn tp tn\ntran %g %g\nwrdata %s v(outp) v(outn)\n"
            "wrdata %s v(tp) v(tn)\n.endc\n.end\n" % (
                tag, lock.circuit(e, code, fin, amp, "dc {vdd}"), lock.TMAX, t_trial, data,
                tank))
    text = lock.run(e, name, deck)
    t, v = lockfit.load_wrdata(data)
    res = lockfit.fit(t, v, fin, t_trial, t_en=0.0, log_text=text)
    tt, vt = lockfit.load_wrdata(tank)
    return res, tt, vt


def judge(res, tt, vt, a_ref):
    """The trial's verdict from the output's fit res and the tank waveform (tt, vt)."""
    out = dict(locked=False, reason="", out_locked=res["locked"], a_mean_v=None, a_rel=None,
               spread=None, trend=None, drift_deg=res["drift_deg"], resid_deg=res["resid_deg"],
               min_pp_v=res["min_pp_v"], fout_hz=res["fout_hz"], tank_ok=None)
    reasons = [res["reason"]] if res["reason"] else []
    if res["t_first"] is not None:
        tc = lockfit.tank_check(tt, vt, res["t_first"], res["t_last"], a_ref)
        out.update(a_mean_v=tc["a_mean_v"], a_rel=tc["rel"], spread=tc["spread"],
                   trend=tc["trend"], tank_ok=tc["ok"])
        if not tc["ok"]:
            reasons.append(tc["reason"])
    out["reason"] = "; ".join(reasons)
    out["locked"] = res["locked"] and out["tank_ok"] is True
    return out


def _line(tag, fin, r):
    if r["locked"]:
        verdict = "locked"
    elif r["out_locked"]:
        verdict = "not locked, tank refused (%s)" % r["reason"].split(";")[0]
    else:
        verdict = "not locked (%s)" % r["reason"].split(";")[0]
    figs = ""
    if r["a_mean_v"] is not None:
        figs = ", tank %.1f mV%s, spread %.1f %%, trend %+.1f %%" % (
            1e3 * r["a_mean_v"], " (%.2f of the centre)" % r["a_rel"] if r["a_rel"] else "",
            100 * r["spread"], 100 * r["trend"])
    return "  trial %-10s %.4f GHz: %s%s" % (tag, fin * 1e-9, verdict, figs)


def trial(e, code, fin, tag, t_trial, a_ref, amp=lock.A10):
    """One edge trial of t_trial (s) at fin (Hz), judged on the output and the tank (a_ref in
    V, > 0). Returns dict(locked, reason ('' when locked), out_locked (the output's verdict
    alone), tank_ok (None when the output gave no window), a_mean_v, a_rel, spread, trend,
    drift_deg, resid_deg, min_pp_v, fout_hz); figures that cannot be computed are None."""
    if a_ref is None or not a_ref > 0.0:
        raise ValueError("edgetrial: a_ref must be a positive amplitude (V)")
    res, tt, vt = _run(e, code, fin, tag, t_trial, amp)
    r = judge(res, tt, vt, a_ref)
    print(_line(tag, fin, r), flush=True)
    return r


def centre_amplitude(e, code, f_centre, t_trial, tag, amp=lock.A10):
    """The tank's mean envelope (V) over the output's window of one trial run at f_centre, with
    no amplitude judgement. Returns None when the output does not lock there or the tank's
    envelope is not steady (the line printed says why): no a_ref, so no edge trial can run."""
    res, tt, vt = _run(e, code, fin=f_centre, tag=tag, t_trial=t_trial, amp=amp)
    r = judge(res, tt, vt, None)
    print(_line(tag, f_centre, r).replace("  trial", "  centre", 1), flush=True)
    return r["a_mean_v"] if r["locked"] else None
