"""Tests of the lock measurement benches/lockfit.py (DR12, R1, R23 and R24 in the review
table), and of the edge trial's verdict (benches/edgetrial.py's judge: output and tank).

Inputs are in tests/cases/, made by tests/cases/make_cases.py (synthetic tones, fixed seed)."""

import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "benches", "lockfit.py")


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


lockfit = _load("lockfit", SCRIPT)
cases = _load("make_cases", os.path.join(CASES, "make_cases.py"))
edgetrial = _load("edgetrial", os.path.join(ROOT, "benches", "edgetrial.py"))

F_IN = cases.F_IN
TSTOP = cases.TSTOP
T_EN = cases.T_EN
P_OUT_NS = 2.0 / F_IN * 1e9            # output period, 0.4098 ns

# Tolerances, from the cases' own numbers:
# - phase noise per crossing: SIGMA / A_FINAL = 1 mV / 0.7 V = 1.43 mrad = 0.082 deg rms.
# - the fitted drift's noise: 0.082 deg * sqrt(12 / 33) = 0.05 deg rms (line over 33 points).
# - wake: the decisive crossings (the last one out of the band and the next, the wake
#   crossing) sit 1.9 and 0.3 deg (locked: 11.863 and 9.677 deg from the final phase), 0.7 and
#   1.3 deg (swapped: 10.715 and 8.739 deg) from the 10 deg band (make_cases.py prints them),
#   many noise sigmas, so the noiseless crossing is the one found; its time moves by
#   0.082 deg / 360 deg * 410 ps = 0.1 ps of noise and the 20 ps linear interpolation adds
#   well under 1 ps: 0.01 ns is ample.
DRIFT_TOL_DEG = 0.15                   # 3 sigma of the fitted drift
PHASE_TOL_DEG = 0.3                    # final phase, a few sigma of one line value
WAKE_TOL_NS = 0.01


def load_case(name):
    return lockfit.load_wrdata(os.path.join(CASES, name))


def read(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def run_fit(name, tstop=TSTOP, log=""):
    t, v = load_case(name)
    return lockfit.fit(t, v, F_IN, tstop, t_en=T_EN, log_text=log)


def cli(*args):
    p = subprocess.run([sys.executable, SCRIPT] + list(args), capture_output=True, text=True)
    figs, reason = {}, None
    for line in p.stdout.splitlines():
        if "=" in line:
            k, x = line.split("=")
            figs[k.strip()] = float(x)
        elif ": " in line:
            reason = line.split(": ", 1)[1]
    return p.returncode, figs, reason, p


# --- the cases are what the generator makes --------------------------------------------------

def test_cases_match_generator(tmp_path):
    cases.write_cases(str(tmp_path))
    for name in ("tone_locked.txt", "tone_drift_1mhz.txt", "tone_swapped.txt",
                 "tone_truncated_30ns.txt", "tone_dying.txt", "tone_floor_edge.txt"):
        t0, v0 = load_case(name)
        t1, v1 = lockfit.load_wrdata(str(tmp_path / name))
        assert t0.shape == t1.shape
        assert np.allclose(t0, t1, rtol=1e-7, atol=0)
        assert np.allclose(v0, v1, rtol=2e-4, atol=2e-7)
    for name in ("log_clean.txt", "log_aborted.txt", "log_timestep.txt"):
        assert (tmp_path / name).read_text() == read(name)


def test_cases_are_small():
    total = sum(os.path.getsize(os.path.join(CASES, f)) for f in os.listdir(CASES))
    assert total < 400e3


# --- 1. locked tone -----------------------------------------------------------------------

def test_locked_tone():
    r = run_fit("tone_locked.txt", log=read("log_clean.txt"))
    assert r["locked"] and r["reason"] == ""
    assert r["drift_deg"] < DRIFT_TOL_DEG and r["resid_deg"] < 0.5
    assert abs(r["fout_hz"] / (F_IN / 2) - 1) < 1e-5
    assert abs(lockfit.dist_mod180_deg(r["phase_deg"], cases.THETA_F)) < PHASE_TOL_DEG
    # R24: the wake crossing is the first after the last one out of the band. make_cases.py
    # prints 3.9575 ns: the last crossing out is 11.863 deg from the final phase at 3.5502 ns
    # after EN, the next (one period later: 0.4098 ns less 2.2 deg of pull-in, 0.4073 ns)
    # 9.677 deg at 3.9575 ns.
    t_out, want, _, _ = cases.decisive_crossings()
    assert want == pytest.approx(3.9575, abs=1e-4) and t_out == pytest.approx(3.5502, abs=1e-4)
    assert want - t_out == pytest.approx(0.4073, abs=1e-4)
    assert abs(r["wake_ns"] - want) < WAKE_TOL_NS
    # The phase enters the 10 deg band T_SETTLE = tau ln(70/10) = 3.892 ns after EN; the wake
    # crossing is the first crossing after that, within one output period (3.892-4.302 ns).
    ts = cases.T_SETTLE * 1e9
    assert ts - WAKE_TOL_NS <= r["wake_ns"] < ts + P_OUT_NS + WAKE_TOL_NS


# --- 1b. amplitude floor (R1) -------------------------------------------------------------

def test_dying_tone_not_locked():
    # R1's failing case: the amplitude decays to microvolts inside the window while the
    # crossings stay on time; the floor refuses it.
    r = run_fit("tone_dying.txt")
    assert not r["locked"] and "amplitude" in r["reason"] and r["wake_ns"] is None
    assert r["min_pp_v"] < 1e-3


def test_dying_tone_would_lock_without_floor():
    t, v = load_case("tone_dying.txt")
    r = lockfit.fit(t, v, F_IN, TSTOP, t_en=T_EN, min_pp=0.0)
    assert r["locked"] and r["drift_deg"] < DRIFT_TOL_DEG


def test_floor_edge_passes():
    # A healthy tone 5% above the floor: locked, and its smallest cycle reads within the
    # sampling's 1.2% (and the 1 mV noise) of its 315 mVpp.
    r = run_fit("tone_floor_edge.txt")
    assert r["locked"], r["reason"]
    assert lockfit.MIN_PP_V < r["min_pp_v"] < 1.05 * lockfit.MIN_PP_V + 0.004
    want, _, _ = cases.expected_wake_ns()
    assert abs(r["wake_ns"] - want) < 0.05


def test_floor_edge_scaled_below_fails():
    # The same tone scaled to 10% under its level (283 mVpp, 6% below the floor) fails.
    t, v = load_case("tone_floor_edge.txt")
    r = lockfit.fit(t, 0.9 * v, F_IN, TSTOP, t_en=T_EN)
    assert not r["locked"] and "amplitude" in r["reason"]


def test_floor_is_per_cycle():
    # One weak cycle inside the window is enough to fail: cut two output periods from 35 ns to
    # 10%, so that at least one whole cycle between two crossings lies inside the cut.
    t, v = load_case("tone_locked.txt")
    v = v.copy()
    sel = (t >= 35e-9) & (t < 35e-9 + 4.0 / F_IN)
    v[sel] *= 0.1
    r = lockfit.fit(t, v, F_IN, TSTOP, t_en=T_EN)
    assert not r["locked"] and "amplitude" in r["reason"]


def test_cli_dying_and_floor_option():
    args = ["--data", os.path.join(CASES, "tone_dying.txt"), *COMMON]
    rc, f, reason, p = cli(*args)
    assert rc == 0 and f["locked"] == 0 and "amplitude" in reason and f["min_pp_mv"] < 1.0
    rc, f, reason, p = cli(*args, "--min-pp", "0")
    assert rc == 0 and f["locked"] == 1


# --- 1c. the tank's envelope over the window (R23) ----------------------------------------
# The output of every tank case is tone_locked.txt (locked, 1.4 Vpp); the tank cases hold
# v(TP) - v(TN) from 25 ns on (the window is 26.67-39.78 ns). a_ref is the steady case's
# nominal amplitude, A_TANK = 0.42 V. The steady case reads 0.418 V (the 20 ps grid reads a
# peak up to 1.2 % low), spread 1.7 % (that sampling and 1 mV noise), trend 0.2 %.

def load_tank(name):
    """A tank case (R23), made by the generator in memory (tests/cases/make_cases.py: tank_grid,
    tank_envelopes, tank_wave): the three tank waveforms are not written to files, which keeps
    the committed cases small."""
    tt = cases.tank_grid()
    return tt, cases.tank_wave(tt, cases.tank_envelopes(tt)[name])


def tank_case(name, scale=1.0, a_ref=cases.A_TANK):
    t, v = load_case("tone_locked.txt")
    r = lockfit.fit(t, v, F_IN, TSTOP, t_en=T_EN)
    assert r["locked"]
    tt, vt = load_tank(name)
    return r, lockfit.tank_check(tt, scale * vt, r["t_first"], r["t_last"], a_ref)


def test_fit_gives_the_window():
    t, v = load_case("tone_locked.txt")
    r = lockfit.fit(t, v, F_IN, TSTOP, t_en=T_EN)
    tk = lockfit.rising_crossings(t, v)
    assert r["t_last"] == tk[-1] and r["t_first"] == tk[-33]
    assert r["t_last"] - r["t_first"] == pytest.approx(32 * P_OUT_NS * 1e-9, rel=1e-4)
    assert lockfit.fit(t, v, F_IN, TSTOP, t_en=TSTOP - 31 * P_OUT_NS * 1e-9)["t_first"] is None


def test_tank_steady_accepted():
    _, c = tank_case("tank_steady")
    assert c["ok"] and c["reason"] == ""
    assert c["a_mean_v"] == pytest.approx(cases.A_TANK, rel=0.013)
    assert c["rel"] == pytest.approx(c["a_mean_v"] / cases.A_TANK)
    assert c["n_peaks"] == 64                      # two half-cycles a cycle, 32 cycles
    assert c["spread"] < 0.025 and abs(c["trend"]) < 0.005


def test_tank_collapsing_refused():
    # The envelope falls from 0.42 V at 26 ns to 0.14 V at 40 ns under a clean, locked
    # output; its mean (0.27 V, 0.65 of a_ref) is above the half-amplitude floor, so it is the
    # envelope's steadiness that refuses it: trend -95 %, spread 93 %.
    _, c = tank_case("tank_collapsing")
    assert not c["ok"] and "trend" in c["reason"] and "spread" in c["reason"]
    assert "amplitude" not in c["reason"] and c["rel"] > lockfit.TANK_MIN_REL
    assert c["trend"] == pytest.approx(-0.95, abs=0.03)


def test_tank_wobbling_refused():
    # +-20 % at 76.3 MHz, one whole period across the window, even about its middle: the trend
    # stays near zero and the spread (40 %) alone refuses it.
    _, c = tank_case("tank_wobbling")
    assert not c["ok"] and "spread" in c["reason"] and "trend" not in c["reason"]
    assert c["spread"] == pytest.approx(0.40, abs=0.02)
    assert abs(c["trend"]) < 0.03
    assert c["a_mean_v"] == pytest.approx(cases.A_TANK, rel=0.013)


@pytest.mark.parametrize("scale,ok", [(0.52, True), (0.48, False)])
def test_tank_half_amplitude_floor(scale, ok):
    # The steady case scaled to 0.52 and 0.48 of its level against a_ref = 0.42 V: 0.52 x
    # 0.996 = 0.518 of a_ref passes, 0.48 x 0.996 = 0.478 fails, by its amplitude alone.
    _, c = tank_case("tank_steady", scale=scale)
    assert c["ok"] is ok
    assert c["rel"] == pytest.approx(scale * 0.996, abs=0.003)
    if not ok:
        assert c["reason"].startswith("tank amplitude")


def test_tank_without_reference():
    # a_ref None (the centre run that sets a_ref): steadiness only, no amplitude judgement.
    _, c = tank_case("tank_steady", scale=0.1, a_ref=None)
    assert c["ok"] and c["rel"] is None
    _, c = tank_case("tank_collapsing", a_ref=None)
    assert not c["ok"] and "trend" in c["reason"]


def test_tank_too_few_peaks():
    # A window before the tank data starts (25 ns) holds no half-cycle peak.
    tt, vt = load_tank("tank_steady")
    c = lockfit.tank_check(tt, vt, 10e-9, 20e-9, cases.A_TANK)
    assert not c["ok"] and "half-cycle peaks" in c["reason"] and c["a_mean_v"] is None


def test_tank_rejects_bad_input():
    tt, vt = load_tank("tank_steady")
    with pytest.raises(ValueError):
        lockfit.tank_check(tt, vt[:-1], 30e-9, 39e-9, 0.42)
    with pytest.raises(ValueError):
        lockfit.tank_check(tt, vt, 39e-9, 30e-9, 0.42)
    with pytest.raises(ValueError):
        lockfit.tank_check(tt, vt, 30e-9, 39e-9, 0.0)


def test_half_cycle_peaks():
    t = np.linspace(0, 1, 1001)
    tp, ap = lockfit.half_cycle_peaks(t, np.sin(2 * np.pi * 2 * t + 0.1))
    assert tp.size == 5 and np.all(ap[1:-1] > 0.999)


@pytest.mark.parametrize("name,locked", [("tank_steady", True),
                                         ("tank_collapsing", False),
                                         ("tank_wobbling", False)])
def test_edge_trial_verdict(name, locked):
    # A tank the check refuses is never a lock, however clean the output (edgetrial's judge,
    # the verdict of every edge trial).
    t, v = load_case("tone_locked.txt")
    r = lockfit.fit(t, v, F_IN, TSTOP, t_en=T_EN)
    tt, vt = load_tank(name)
    j = edgetrial.judge(r, tt, vt, cases.A_TANK)
    assert j["out_locked"] and j["locked"] is locked and j["tank_ok"] is locked
    assert (j["reason"] == "") is locked
    assert j["a_mean_v"] is not None and j["spread"] is not None


def test_edge_trial_verdict_output_unlocked():
    # An unlocked output is not a lock, whatever the tank; the output's reason comes first.
    t, v = load_case("tone_drift_1mhz.txt")
    r = lockfit.fit(t, v, F_IN, TSTOP, t_en=T_EN)
    tt, vt = load_tank("tank_steady")
    j = edgetrial.judge(r, tt, vt, cases.A_TANK)
    assert not j["locked"] and not j["out_locked"] and j["tank_ok"]
    assert j["reason"].startswith("drift")


# --- 2. drifting tone ---------------------------------------------------------------------

def test_drift_1mhz_expected_figure():
    # Against half the input a 1 MHz offset turns the phase 360 deg * 1 MHz per second; over
    # 32 output cycles (32 / 2.441 GHz = 13.1 ns): 360 * 1e6 * 32 / 2.441e9 = 4.72 deg,
    # more than the 2 deg limit, so the 1 MHz case is one that must fail.
    f = F_IN / 2 + cases.F_DRIFT
    drift = 360.0 * cases.F_DRIFT * 32 / f
    assert drift == pytest.approx(4.7196, abs=1e-3)
    assert drift > lockfit.LOCK_DRIFT_DEG


def test_drift_1mhz_not_locked():
    r = run_fit("tone_drift_1mhz.txt")
    want = 360.0 * cases.F_DRIFT * 32 / (F_IN / 2 + cases.F_DRIFT)
    assert not r["locked"] and "drift" in r["reason"]
    assert abs(r["drift_deg"] - want) < DRIFT_TOL_DEG
    assert r["resid_deg"] < 0.5        # a straight phase ramp: it is the drift that fails
    assert r["wake_ns"] is None
    assert abs(r["fout_hz"] - (F_IN / 2 + cases.F_DRIFT)) < 0.2e6


# --- 3. swapped output pair ---------------------------------------------------------------

def test_swapped_pair():
    r0 = run_fit("tone_locked.txt")
    r1 = run_fit("tone_swapped.txt")
    assert r1["locked"]
    assert lockfit.dist_mod180_deg(r1["phase_deg"], r0["phase_deg"]) < 0.2
    # Same wake: the swapped pair's rising crossings are the other's falling ones, so its
    # first crossing in the band is half an output period from the first's (never more):
    # make_cases.py prints 4.1614 ns = 3.9575 + 0.2039 ns.
    want, _, _ = cases.expected_wake_ns(swapped=True)
    assert want == pytest.approx(4.1614, abs=1e-4)
    assert abs(r1["wake_ns"] - want) < WAKE_TOL_NS
    assert abs(r1["wake_ns"] - r0["wake_ns"]) <= P_OUT_NS / 2 + WAKE_TOL_NS


# --- 4. truncated waveform (DR12) ---------------------------------------------------------

def test_truncated_not_locked():
    r = run_fit("tone_truncated_30ns.txt")
    assert not r["locked"] and "stops short" in r["reason"]
    assert r["wake_ns"] is None


def test_truncated_would_lock_without_tstop_check():
    # DR12's failing case: the 30 ns of the cut run still hold 32 settled cycles; only the
    # tstop check stops it being judged locked.
    r = run_fit("tone_truncated_30ns.txt", tstop=30e-9)
    assert r["locked"]


def test_stop_tolerance():
    t, v = load_case("tone_locked.txt")
    assert lockfit.fit(t, v, F_IN, TSTOP + 0.9e-12, t_en=T_EN)["locked"]
    r = lockfit.fit(t, v, F_IN, TSTOP + 1.1e-12, t_en=T_EN)
    assert not r["locked"] and "stops short" in r["reason"]


# --- 5. ngspice log errors ----------------------------------------------------------------

@pytest.mark.parametrize("log,word", [("log_aborted.txt", "aborted"),
                                      ("log_timestep.txt", "timestep too small")])
def test_log_errors(log, word):
    r = run_fit("tone_locked.txt", log=read(log))
    assert not r["locked"] and word in r["reason"]
    assert r["wake_ns"] is None


def test_log_case_insensitive():
    t, v = load_case("tone_locked.txt")
    for text in ("TRAN SIMULATION(S) ABORTED", "timeStep Too Small"):
        assert not lockfit.fit(t, v, F_IN, TSTOP, t_en=T_EN, log_text=text)["locked"]


# --- other errors: too few crossings, a gap -------------------------------------------------

def test_too_few_crossings():
    t, v = load_case("tone_locked.txt")
    r = lockfit.fit(t, v, F_IN, TSTOP, t_en=TSTOP - 31 * P_OUT_NS * 1e-9)
    assert not r["locked"] and "crossings" in r["reason"] and r["drift_deg"] is None


def _lose_cycle(t, v, t_at):
    """Hold v below zero for one output period from t_at: one rising crossing goes missing."""
    v = v.copy()
    sel = (t >= t_at) & (t < t_at + 2.0 / F_IN)
    v[sel] = -abs(v[sel]) - 1e-3
    return v


def test_gap_in_window_not_locked():
    t, v = load_case("tone_locked.txt")
    r = lockfit.fit(t, _lose_cycle(t, v, 35e-9), F_IN, TSTOP, t_en=T_EN)
    assert not r["locked"] and "gap" in r["reason"]


def test_gap_after_en_counts_as_out():
    # A missing cycle at 12 ns, settled in phase but before the window (the last 32 cycles
    # start at 26.7 ns): the crossing after the gap (within two output periods of 12 ns, i.e.
    # 11.0-11.82 ns after EN) is out, so wake moves to the crossing after it, one period
    # later (11.41-12.23 ns after EN; this case gives 12.143 ns).
    t, v = load_case("tone_locked.txt")
    r = lockfit.fit(t, _lose_cycle(t, v, 12e-9), F_IN, TSTOP, t_en=T_EN)
    assert r["locked"]
    assert 11.0 + P_OUT_NS - WAKE_TOL_NS < r["wake_ns"] < 11.0 + 3 * P_OUT_NS + WAKE_TOL_NS


def test_all_in_band_wake_is_first_crossing():
    # A tone in phase all along (crossings before EN are ignored): wake = first crossing
    # after EN minus t_en.
    t = np.linspace(0, TSTOP, 8001)
    v = np.sin(np.pi * F_IN * t - 0.3)
    r = lockfit.fit(t, v, F_IN, TSTOP, t_en=T_EN)
    first = lockfit.rising_crossings(t, v)
    first = first[first > T_EN][0]
    assert 0 < first - T_EN < P_OUT_NS * 1e-9
    assert r["locked"] and r["wake_ns"] == pytest.approx((first - T_EN) * 1e9)


def test_crossing_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 3.0, -2.0, 2.0])
    assert np.allclose(lockfit.rising_crossings(t, v), [0.25, 2.5])


# --- loader ---------------------------------------------------------------------------------

def test_loader_four_columns(tmp_path):
    t, v = load_case("tone_locked.txt")
    p = tmp_path / "four.txt"
    with open(p, "w") as fh:
        fh.write(" time            v(outp)         time            v(outn)\n")
        for ti, vi in zip(t, v):
            fh.write(" %.8e %.8e %.8e %.8e \n" % (ti, 0.9 + vi / 2, ti, 0.9 - vi / 2))
    t4, v4 = lockfit.load_wrdata(str(p))
    assert np.allclose(t4, t) and np.allclose(v4, v, atol=1e-7)
    r = lockfit.fit(t4, v4, F_IN, TSTOP, t_en=T_EN)
    assert r["locked"]


@pytest.mark.parametrize("body", [
    "0 1\n1e-9 2\n# a comment in the data\n2e-9 3\n",
    "0 1\n1e-9 2\nnan? 3\n",
    "0 1\n1e-9 2\n\n2e-9 3\n",
    "0 1 2\n1e-9 2 3\n",
    "0 1 0 2\n1e-9 2 1e-9\n",
    "0 1 0 2\n1e-9 2 2e-9 1\n",
    "# only a header\n",
])
def test_loader_rejects(tmp_path, body):
    p = tmp_path / "bad.txt"
    p.write_text(body)
    with pytest.raises(ValueError):
        lockfit.load_wrdata(str(p))


def test_loader_header_and_trailing_blank(tmp_path):
    p = tmp_path / "ok.txt"
    p.write_text("# head\n time v(x)\n0 1\n1e-9 -2\n\n\n")
    t, v = lockfit.load_wrdata(str(p))
    assert list(t) == [0.0, 1e-9] and list(v) == [1.0, -2.0]


def test_fit_rejects_bad_arrays():
    with pytest.raises(ValueError):
        lockfit.fit([0, 2e-9, 1e-9], [0, 1, -1], F_IN, TSTOP)
    with pytest.raises(ValueError):
        lockfit.fit([0, 1e-9], [0, float("nan")], F_IN, TSTOP)


# --- CLI ------------------------------------------------------------------------------------

COMMON = ["--fin", "4.88e9", "--tstop", "40e-9", "--ten", "1e-9"]


def test_cli_locked():
    rc, f, reason, p = cli("--data", os.path.join(CASES, "tone_locked.txt"), *COMMON,
                           "--log", os.path.join(CASES, "log_clean.txt"), "--prefix", "lo_")
    assert rc == 0 and reason is None
    assert f["lo_locked"] == 1
    want, _, _ = cases.expected_wake_ns()
    assert abs(f["lo_wake_ns"] - want) < WAKE_TOL_NS
    assert f["lo_drift_deg"] < DRIFT_TOL_DEG and f["lo_resid_deg"] < 0.5
    assert f["lo_fout_ghz"] == pytest.approx(2.44, abs=1e-4)


def test_cli_drift_prints_reason():
    rc, f, reason, p = cli("--data", os.path.join(CASES, "tone_drift_1mhz.txt"), *COMMON,
                           "--prefix", "d_")
    assert rc == 0 and f["d_locked"] == 0 and "d_wake_ns" not in f
    assert "drift" in reason
    assert "d_reason: " in p.stdout and "=" not in p.stdout.split("d_reason:")[1]
    assert f["d_drift_deg"] == pytest.approx(4.72, abs=DRIFT_TOL_DEG)


def test_cli_sentinel_only_when_asked():
    rc, f, reason, p = cli("--data", os.path.join(CASES, "tone_truncated_30ns.txt"), *COMMON,
                           "--sentinel", "1e3")
    assert rc == 0 and f["locked"] == 0 and f["wake_ns"] == 1e3 and "stops short" in reason


def test_cli_log_aborted():
    rc, f, reason, p = cli("--data", os.path.join(CASES, "tone_locked.txt"), *COMMON,
                           "--log", os.path.join(CASES, "log_aborted.txt"))
    assert rc == 0 and f["locked"] == 0 and "aborted" in reason


def test_cli_bad_usage_and_unreadable(tmp_path):
    assert cli("--data", os.path.join(CASES, "tone_locked.txt"))[0] == 2    # no --fin
    assert cli("--data", str(tmp_path / "missing.txt"), *COMMON)[0] == 2
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1e-9 x\n")
    assert cli("--data", str(bad), *COMMON)[0] == 2
    assert cli("--data", os.path.join(CASES, "tone_locked.txt"), *COMMON,
               "--log", str(tmp_path / "missing.log"))[0] == 2
