#!/usr/bin/env python3
"""Lock measurement of the divide-by-2 ILFD (DR12 and R1 in the review table).

From the differential output v = v(OUTP) - v(OUTN) of an ngspice transient:

  t_k      rising zero crossings of v, linearly interpolated between samples
  theta_k  = pi * f_in * t_k                 phase against half the input frequency
             taken modulo pi (180 deg: a swapped output pair is the same lock), then unwrapped
  line     theta(t) = a + b t, least squares over the last `window` output cycles, i.e. the
           last window + 1 crossings (32 cycles = 33 crossings by default)
  drift    |b| * (t_last - t_first)           in degrees, across the window
  resid    max |theta_k - line(t_k)|          in degrees, over the window
  swing    peak-to-peak of v within each output cycle of the window (between successive
           crossings), the smallest of them: min_pp_v
  locked   drift <= 2 deg and resid <= 3 deg, min_pp_v >= the amplitude floor (below), and
           none of the errors below

Amplitude floor (R1): 0.30 V peak-to-peak differential in every cycle of the window. A dying
oscillation still crosses zero on time while its amplitude decays to microvolts; the floor
refuses it. 0.30 V is half the specification's least output swing (600 mVpp): a locked output
that is merely compressed (at a slow corner, in a mismatch sample) stays well above it and still
meets or nearly meets the swing row, which judges swing on its own; below half of it the buffer
is no longer giving a CMOS output and the zero crossings are set by whatever small signal is
left, not by a running oscillator. The floor is in volts, not a fraction of VDD, because the
specification's swing limit is in volts at every supply. Set min_pp to 0 to turn it off.

Errors (never a lock; locked = False and the reason): fewer crossings after EN than the window
needs; a period between successive crossings of the window off by more than 20% from 2 / f_in
(earlier gaps, during wake-up, are not errors: they count as out for the wake time);
a waveform whose last sample is earlier than tstop minus a tolerance; 'aborted' or 'timestep
too small' in the ngspice log (case-insensitive).

Wake time (ns, from t_en; R24): the time of the first crossing after the last crossing after
t_en whose phase is more than 10 deg (mod 180) from the final phase (the line's value at the
window's last crossing, one reference for all crossings), minus t_en: the phase is within the
band at that crossing and at every one after it. (Taking the last crossing out itself, as
before, read the wake up to one output period early.) Missing cycles count as out: a crossing
after t_en whose period from the previous crossing (also after t_en) is off by more than 20%
is out. When every crossing after t_en is within 10 deg, the wake time is the first crossing
after t_en minus t_en. When not locked the wake time is None (the CLI prints a sentinel only if
asked).

Tank judgement (R23; tank_check, used by the edge trials of benches/edgetrial.py): the output
is a rail-to-rail CMOS signal, and its floor sees nothing of the tank: a collapsing or
wobbling tank near a locking edge can still give a clean, locked output for a window. From the
tank's differential voltage v(TP) - v(TN) of the same run, over the output's fit window (its
first to last crossing, fit's t_first and t_last):
  envelope  the half-cycle peaks: the largest |v| sample between successive sign changes,
            those whose time lies in the window (64 for 32 cycles)
  a_mean    their mean; spread = (max - min) / a_mean; trend = the least-squares slope of the
            peaks against time, times the window's length, over a_mean (the change across the
            window as a fraction)
  ok        spread <= TANK_MAX_SPREAD, |trend| <= TANK_MAX_TREND, a_mean >= TANK_MIN_REL x
            a_ref (a_ref: the tank's a_mean in a locked run at the code's centre; None skips
            this judgement, for that run itself), and at least TANK_MIN_PEAKS peaks in the
            window.
A tank the check refuses is never a lock, whatever the output says.

numpy only (>= 1.21 for unwrap's period). The CLI prints "name = number" lines for the benches.
"""

import argparse
import sys

import numpy as np

LOCK_DRIFT_DEG = 2.0     # drift across the window <= 2 deg
LOCK_RESID_DEG = 3.0     # worst residual from the line <= 3 deg
WAKE_BAND_DEG = 10.0     # specification: within 10 deg (mod 180) of the final phase
PERIOD_TOL = 0.20        # a period off by more than 20% from 2 / f_in is a gap
MIN_PP_V = 0.30          # amplitude floor: differential peak-to-peak in each window cycle (R1)
LOG_ERRORS = ("aborted", "timestep too small")
# Tank judgement (R23). Measured at tt, code 1, extracted core, -10 dBm, trials from full
# amplitude (make edges' trial), windows ending at 30-100 ns: every run whose output locks
# (4.34, 4.50, 4.88, 5.30, 5.47 GHz) has spread 0.2-0.7 % and |trend| <= 0.6 % (a slow drift
# of the bias: 510 -> 503 mV over 100 ns at 4.88 GHz); a run still settling from the kick
# (4.34 GHz, window ending at 20 ns) 10.9 % and -4.1 %, its output unlocked as well; the
# slipping runs beyond the upper edge (5.4777 GHz) 76-83 % and up to +14 %.
TANK_MAX_SPREAD = 0.05   # 7x the largest locked run's 0.7 %; a +-2.5 % wobble is refused
TANK_MAX_TREND = 0.03    # 5x the largest locked run's 0.6 %; a 3 % fall in 13 ns is no lock
TANK_MIN_REL = 0.5       # mean envelope >= half the centre's (R23's amplitude judgement); the
                         # last locked point of the lower edge (4.34 GHz) runs at 0.54, steady
TANK_MIN_PEAKS = 16      # half-cycle peaks in the window (32 cycles give 64): 8 cycles at least


def stop_tolerance(tstop):
    """Allowed shortfall of the last sample: the smaller of 1 ps and 0.1% of tstop.

    ngspice ends a transient on tstop itself (wrdata's last time equals tstop as printed), so
    the tolerance only absorbs rounding of the printed time."""
    return min(1e-12, 1e-3 * tstop)


def rising_crossings(t, v):
    """Times where v goes from < 0 to >= 0, linearly interpolated between the two samples."""
    i = np.nonzero((v[:-1] < 0.0) & (v[1:] >= 0.0))[0]
    v0, v1 = v[i], v[i + 1]
    return t[i] + (t[i + 1] - t[i]) * (-v0) / (v1 - v0)


def phase_mod180_deg(tk, f_in):
    """theta_k = pi f_in t_k taken modulo pi, in degrees in [0, 180).

    pi f_in t / pi = f_in t half-turns; only its fraction is kept (this keeps the digits that
    matter when f_in t is in the hundreds)."""
    return 180.0 * np.mod(f_in * tk, 1.0)


def dist_mod180_deg(a, b):
    """Distance between phases a and b (degrees) on the 180-degree circle, in [0, 90]."""
    d = np.mod(np.asarray(a) - b, 180.0)
    return np.minimum(d, 180.0 - d)


def log_errors(log_text):
    """The error words found in the ngspice log, case-insensitive."""
    low = (log_text or "").lower()
    return [w for w in LOG_ERRORS if w in low]


def cycle_pp(t, v, tw):
    """Peak-to-peak of v over the samples of each interval [tw[j], tw[j+1]] (one per cycle)."""
    i = np.searchsorted(t, tw)
    pp = np.empty(tw.size - 1)
    for j in range(tw.size - 1):
        seg = v[max(i[j] - 1, 0):min(i[j + 1] + 1, v.size)]
        pp[j] = seg.max() - seg.min()
    return pp


def half_cycle_peaks(t, v):
    """(tp, ap): time and magnitude of the largest |v| sample in each half-cycle (between
    successive sign changes of v); benches/modelfit.py's wake fit uses it too."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of equal length >= 2")
    sg = np.where(v >= 0.0, 1, -1)
    starts = np.concatenate(([0], np.nonzero(sg[1:] != sg[:-1])[0] + 1, [v.size]))
    tp, ap = [], []
    for a, b in zip(starts[:-1], starts[1:]):
        k = a + int(np.argmax(np.abs(v[a:b])))
        tp.append(t[k])
        ap.append(abs(v[k]))
    return np.array(tp), np.array(ap)


def tank_check(t, v_tank, t0, t1, a_ref, max_spread=TANK_MAX_SPREAD,
               max_trend=TANK_MAX_TREND, min_rel=TANK_MIN_REL):
    """Judge the tank's envelope over a fit window (R23).

    t, v_tank: sample times (s) and the tank's differential voltage v(TP) - v(TN) (V) of the
    same run as the output; t0, t1: the window (fit's t_first and t_last); a_ref: the tank's
    mean envelope in a locked run at the code's centre (V), or None for no amplitude judgement
    (the reference run itself).

    Returns a dict: ok (bool), reason (str, '' when ok), a_mean_v, spread, trend, rel (a_mean_v /
    a_ref, None without a_ref), n_peaks. Figures that cannot be computed are None. Raises
    ValueError on malformed input.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v_tank, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v_tank must be 1-D arrays of equal length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("tank waveform holds a non-finite value")
    if not t1 > t0:
        raise ValueError("the window must have t1 > t0")
    if a_ref is not None and not a_ref > 0.0:
        raise ValueError("a_ref must be positive (or None)")
    out = dict(ok=False, reason="", a_mean_v=None, spread=None, trend=None, rel=None,
               n_peaks=0)
    tp, ap = half_cycle_peaks(t, v)
    sel = (tp >= t0) & (tp <= t1)
    tp, ap = tp[sel], ap[sel]
    out["n_peaks"] = int(tp.size)
    if tp.size < TANK_MIN_PEAKS:
        out["reason"] = ("tank: only %d half-cycle peaks in the window, at least %d needed"
                         % (tp.size, TANK_MIN_PEAKS))
        return out
    mean = float(np.mean(ap))
    if not mean > 0.0:
        out["reason"] = "tank: no amplitude in the window"
        return out
    spread = float((ap.max() - ap.min()) / mean)
    slope = np.polyfit(tp - tp.mean(), ap, 1)[0]
    trend = float(slope * (t1 - t0) / mean)
    out.update(a_mean_v=mean, spread=spread, trend=trend)
    reasons = []
    if spread > max_spread:
        reasons.append("tank envelope spread %.1f%% > %.1f%%" % (100 * spread, 100 * max_spread))
    if abs(trend) > max_trend:
        reasons.append("tank envelope trend %+.1f%% across the window, beyond +-%.1f%%"
                       % (100 * trend, 100 * max_trend))
    if a_ref is not None:
        out["rel"] = mean / a_ref
        if mean < min_rel * a_ref:
            reasons.append("tank amplitude %.1f mV < %.0f%% of the centre's %.1f mV"
                           % (1e3 * mean, 100 * min_rel, 1e3 * a_ref))
    out["reason"] = "; ".join(reasons)
    out["ok"] = not reasons
    return out


def fit(t, v, f_in, tstop, t_en=0.0, log_text="", window=32, min_pp=MIN_PP_V):
    """Judge lock from a differential output waveform.

    t, v: sample times (s) and v(OUTP) - v(OUTN) (V); f_in: injection frequency (Hz);
    tstop: the run's stop time (s); t_en: time EN rose (s); log_text: the ngspice log;
    window: output cycles in the fit (window + 1 crossings); min_pp: amplitude floor (V), the
    smallest peak-to-peak of v in any window cycle that still counts as locked (0: no floor).

    Returns a dict: locked (bool), reason (str, '' when locked), drift_deg, resid_deg,
    wake_ns, fout_hz, phase_deg (final phase mod 180, the line's value at the window's last
    crossing), min_pp_v (smallest peak-to-peak of a window cycle), n_cross (crossings after
    t_en), t_first and t_last (times of the window's first and last crossing, s: the window a
    tank check takes). Figures that cannot be computed are None;
    wake_ns is None whenever not locked. Raises ValueError on malformed input.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of equal length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0.0):
        raise ValueError("time is not non-decreasing")
    if not (f_in > 0.0 and tstop > 0.0):
        raise ValueError("f_in and tstop must be positive")
    if int(window) != window or window < 2:
        raise ValueError("window must be an integer >= 2")
    if not min_pp >= 0.0:
        raise ValueError("min_pp must be >= 0")
    window = int(window)

    out = dict(locked=False, reason="", drift_deg=None, resid_deg=None, wake_ns=None,
               fout_hz=None, phase_deg=None, min_pp_v=None, n_cross=0, t_first=None,
               t_last=None)
    reasons = []

    for w in log_errors(log_text):
        reasons.append("ngspice log says '%s'" % w)
    tol = stop_tolerance(tstop)
    if t[-1] < tstop - tol:
        reasons.append("waveform stops short of tstop (last sample %.6g s, tstop %.6g s)"
                       % (t[-1], tstop))

    tk = rising_crossings(t, v)
    tk = tk[tk > t_en]                     # the divider's output only: crossings after EN
    out["n_cross"] = int(tk.size)
    t_nom = 2.0 / f_in                     # nominal output period
    if tk.size < window + 1:
        reasons.append("only %d rising crossings after EN, the window needs %d (%d cycles)"
                       % (tk.size, window + 1, window))
        out["reason"] = "; ".join(reasons)
        return out

    # The window: the last `window` cycles = the last window + 1 crossings.
    tw = tk[-(window + 1):]
    per = np.diff(tw)
    off = np.abs(per / t_nom - 1.0)
    if np.any(off > PERIOD_TOL):
        j = int(np.argmax(off))
        reasons.append("gap in the crossings: period %.4g ps at %.4g ns is %.1f%% off 2/f_in"
                       % (per[j] * 1e12, tw[j + 1] * 1e9, 100.0 * (per[j] / t_nom - 1.0)))

    th = np.degrees(np.unwrap(np.radians(phase_mod180_deg(tw, f_in)), period=np.pi))
    tc = tw - tw.mean()                    # centred time keeps the fit well conditioned
    b, a = np.polyfit(tc, th, 1)
    line = a + b * tc
    span = tw[-1] - tw[0]
    drift = abs(b) * span
    resid = float(np.max(np.abs(th - line)))
    # Final phase: the line's value at the end of the window (its last crossing), mod 180.
    final = float(np.mod(a + b * tc[-1], 180.0))
    pp_min = float(np.min(cycle_pp(t, v, tw)))
    out.update(drift_deg=float(drift), resid_deg=resid, fout_hz=float(window / span),
               phase_deg=final, min_pp_v=pp_min, t_first=float(tw[0]), t_last=float(tw[-1]))
    if pp_min < min_pp:
        reasons.append("amplitude %.4g mVpp in a window cycle < floor %.4g mVpp"
                       % (pp_min * 1e3, min_pp * 1e3))
    if drift > LOCK_DRIFT_DEG:
        reasons.append("drift %.3f deg across the window > %.1f" % (drift, LOCK_DRIFT_DEG))
    if resid > LOCK_RESID_DEG:
        reasons.append("residual %.3f deg > %.1f" % (resid, LOCK_RESID_DEG))

    if reasons:
        out["reason"] = "; ".join(reasons)
        return out

    # Wake time against the final phase (the line at the window's end, not at each crossing).
    d = dist_mod180_deg(phase_mod180_deg(tk, f_in), final)
    is_out = d > WAKE_BAND_DEG
    # Missing cycles: a period off by > 20% between two crossings after EN puts the later out.
    is_out[1:] |= np.abs(np.diff(tk) / t_nom - 1.0) > PERIOD_TOL
    idx = np.nonzero(is_out)[0]
    # The first crossing after the last one out: the phase is in the band from there on. The
    # window's crossings lie within 5 deg of the final phase (drift <= 2, residual <= 3) and
    # have no gap, so the last crossing is never out and that next crossing exists.
    t_wake = tk[min(idx[-1] + 1, tk.size - 1)] if idx.size else tk[0]
    out.update(locked=True, wake_ns=float((t_wake - t_en) * 1e9))
    return out


def load_wrdata(path):
    """Read an ngspice wrdata file: (time, value) or (time, a, time, b) per line.

    Returns (t, v) with v = value, or a - b for four columns. Lines that do not parse as
    numbers are skipped only before the first data line (headers, e.g. wr_vecnames or '#');
    blank lines only after the last. Any other unparsed line raises ValueError."""
    rows = []
    ncol = None
    blank_at = None
    with open(path, "r") as fh:
        for n, line in enumerate(fh, 1):
            s = line.strip()
            if not s:
                if rows and blank_at is None:
                    blank_at = n
                continue
            try:
                vals = [float(x) for x in s.split()]
            except ValueError:
                vals = None
            if vals is None:
                if rows:
                    raise ValueError("%s:%d: unparsed line in the data: %r" % (path, n, s[:60]))
                continue
            if blank_at is not None:
                raise ValueError("%s:%d: data after a blank line at %d (a second data set?)"
                                 % (path, n, blank_at))
            if ncol is None:
                if len(vals) not in (2, 4):
                    raise ValueError("%s:%d: %d columns; expected 2 (time, v) or 4 "
                                     "(time, a, time, b)" % (path, n, len(vals)))
                ncol = len(vals)
            elif len(vals) != ncol:
                raise ValueError("%s:%d: %d columns, earlier lines have %d"
                                 % (path, n, len(vals), ncol))
            rows.append(vals)
    if len(rows) < 2:
        raise ValueError("%s: fewer than 2 data lines" % path)
    a = np.array(rows)
    if ncol == 2:
        return a[:, 0], a[:, 1]
    if not np.allclose(a[:, 0], a[:, 2], rtol=1e-9, atol=0.0):
        raise ValueError("%s: the two time columns differ" % path)
    return a[:, 0], a[:, 1] - a[:, 3]


def report_lines(res, prefix="", sentinel=None):
    """The CLI's lines: NAME_locked, NAME_wake_ns (when locked, or the sentinel if one is
    given), NAME_drift_deg, NAME_resid_deg, NAME_fout_ghz, NAME_phase_deg (each only when it
    could be computed) and NAME_reason: ... (no '=') when not locked."""
    p = prefix
    lines = ["%slocked = %d" % (p, 1 if res["locked"] else 0)]
    if res["locked"]:
        lines.append("%swake_ns = %.4f" % (p, res["wake_ns"]))
    elif sentinel is not None:
        lines.append("%swake_ns = %g" % (p, sentinel))
    if res["drift_deg"] is not None:
        lines.append("%sdrift_deg = %.4f" % (p, res["drift_deg"]))
        lines.append("%sresid_deg = %.4f" % (p, res["resid_deg"]))
        lines.append("%sfout_ghz = %.6f" % (p, res["fout_hz"] * 1e-9))
        lines.append("%sphase_deg = %.3f" % (p, res["phase_deg"]))
        lines.append("%smin_pp_mv = %.4g" % (p, res["min_pp_v"] * 1e3))
    if not res["locked"]:
        lines.append("%sreason: %s" % (p, res["reason"].replace("=", " ")))
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="Judge divide-by-2 lock from an ngspice wrdata file.")
    ap.add_argument("--data", required=True, help="wrdata file: time v(outp)-v(outn), or v(outp) v(outn)")
    ap.add_argument("--fin", required=True, type=float, help="injection frequency, Hz")
    ap.add_argument("--tstop", required=True, type=float, help="the run's stop time, s")
    ap.add_argument("--ten", type=float, default=0.0, help="time EN rose, s")
    ap.add_argument("--log", help="ngspice log file")
    ap.add_argument("--prefix", default="", help="prefix of the printed names, e.g. lo_")
    ap.add_argument("--window", type=int, default=32, help="output cycles in the fit")
    ap.add_argument("--min-pp", type=float, default=MIN_PP_V,
                    help="amplitude floor, V peak-to-peak in each window cycle (0: none)")
    ap.add_argument("--sentinel", type=float,
                    help="print NAME_wake_ns = SENTINEL when not locked (default: no line)")
    args = ap.parse_args(argv)
    if not (args.fin > 0 and args.tstop > 0 and args.window >= 2 and args.min_pp >= 0):
        ap.error("--fin and --tstop must be positive, --window >= 2, --min-pp >= 0")
    try:
        t, v = load_wrdata(args.data)
        log_text = ""
        if args.log:
            with open(args.log, "r", errors="replace") as fh:
                log_text = fh.read()
        res = fit(t, v, args.fin, args.tstop, t_en=args.ten, log_text=log_text,
                  window=args.window, min_pp=args.min_pp)
    except (OSError, ValueError) as e:
        print("lockfit: error: %s" % e, file=sys.stderr)
        return 2
    print("\n".join(report_lines(res, args.prefix, args.sentinel)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
