"""Tests of the model bench's fits, benches/modelfit.py (DR10 in the review table).

Waveform inputs are in tests/cases/, made by tests/cases/make_model_cases.py (synthetic, fixed
seed); the rest are numbers built here from the model's own equations."""

import importlib.util
import math
import os

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


modelfit = _load("modelfit", os.path.join(ROOT, "benches", "modelfit.py"))
lockfit = _load("lockfit", os.path.join(ROOT, "benches", "lockfit.py"))
cases = _load("make_model_cases", os.path.join(CASES, "make_model_cases.py"))

F0 = 2.47e9


def locked_psi_deg(f, f0, h, phi0_deg):
    """The model's locked phase psi (deg, mod 180) at f: sin(2 psi + phi0) = (1 - 2 f0 / f) / H
    on the stable branch."""
    u = 1.0 - 2.0 * f0 / f
    theta = math.degrees(math.asin(u / h)) - phi0_deg
    return (theta / 2.0) % 180.0


# --- H from a locked-phase pair -----------------------------------------------------------------

@pytest.mark.parametrize("h,d,phi0", [(0.07, 0.05, 0.0), (0.10, 0.085, 37.0), (0.12, 0.03, -151.0),
                                      (0.09, 0.0899, 200.0)])
def test_pair_gives_h_whatever_the_offset(h, d, phi0):
    f_lo, f_hi = modelfit.pair_freqs(F0, d)
    delta = modelfit.pair_delta_deg(locked_psi_deg(f_lo, F0, h, phi0),
                                    locked_psi_deg(f_hi, F0, h, phi0))
    assert modelfit.h_from_pair(delta, d) == pytest.approx(h, rel=1e-9)


def test_pair_freqs_sit_at_u_of_plus_minus_d():
    f_lo, f_hi = modelfit.pair_freqs(F0, 0.06)
    assert 1.0 - 2.0 * F0 / f_lo == pytest.approx(-0.06)
    assert 1.0 - 2.0 * F0 / f_hi == pytest.approx(0.06)
    with pytest.raises(ValueError):
        modelfit.pair_freqs(F0, 0.0)


def test_pair_off_the_stable_branch_gives_none():
    assert modelfit.h_from_pair(0.0, 0.05) is None
    assert modelfit.h_from_pair(180.0, 0.05) is None
    assert modelfit.h_from_pair(250.0, 0.05) is None      # theta falling with f
    assert modelfit.h_from_pair(90.0, 0.0) is None
    # psi is taken mod 180, theta = 2 psi mod 360: a pair across psi's wrap still reads right
    assert modelfit.pair_delta_deg(170.0, 20.0) == pytest.approx(60.0)


def test_model_edges_are_where_the_pair_law_ends():
    f_lo, f_hi = modelfit.model_edges(F0, 0.1)
    assert 1.0 - 2.0 * F0 / f_lo == pytest.approx(-0.1)
    assert 1.0 - 2.0 * F0 / f_hi == pytest.approx(0.1)


def test_h_line_through_two_points():
    h0, h1 = modelfit.h_line(0.2, 0.07, 0.4, 0.11)
    assert h0 == pytest.approx(0.03)
    assert h1 == pytest.approx(0.2)
    with pytest.raises(ValueError):
        modelfit.h_line(0.2, 0.07, 0.2, 0.11)


# --- wake-up constants ------------------------------------------------------------------------

def test_wake_cases_match_generator(tmp_path):
    cases.write_cases(str(tmp_path))
    for name in ("wake_tank.txt", "wake_flat.txt"):
        with open(os.path.join(CASES, name)) as a, open(str(tmp_path / name)) as b:
            assert a.read() == b.read(), name


def test_wake_fit_recovers_the_model_law():
    t, v = lockfit.load_wrdata(os.path.join(CASES, "wake_tank.txt"))
    w = modelfit.wake_fit(t, v, cases.T_EN)
    assert w is not None
    # half-cycle peaks of a 5 ps sampled tone read at most 0.3 % low; the fitted stretch holds
    # four peaks, so TAU within 3 % and T_BIAS within 30 ps of the generator's
    assert w["tau"] == pytest.approx(cases.TAU, rel=0.03)
    assert w["t_bias"] == pytest.approx(cases.T_BIAS, abs=30e-12)
    assert w["a_final"] == pytest.approx(cases.A_FINAL, rel=0.005)
    # the seed: sqrt(2) rms over 0.5 ns (1.2 cycles of the tone, and the noise)
    assert w["a_seed"] == pytest.approx(cases.A_SEED, rel=0.1)
    assert w["n"] >= 3


def test_wake_fit_refuses_a_tank_that_never_grows():
    t, v = lockfit.load_wrdata(os.path.join(CASES, "wake_flat.txt"))
    assert modelfit.wake_fit(t, v, cases.T_EN) is None


def test_half_cycle_peaks():
    t = np.arange(0.0, 2e-9, 1e-12)
    tp, ap = modelfit.half_cycle_peaks(t, 0.5 * np.sin(2 * math.pi * 2.5e9 * t))
    assert ap.size == 10
    assert np.all(ap > 0.4999)


# --- the multi-point edge search --------------------------------------------------------------

def run_search(side, edge, pred, k=2, rel_tol=0.0015):
    s = modelfit.EdgeSearch(side, pred, step=0.015, rel_tol=rel_tol)
    inside = (lambda f: f <= edge) if side == "hi" else (lambda f: f >= edge)
    n = 0
    while not s.done():
        pts = s.points(k)
        n += len(pts)
        s.update({f: inside(f) for f in pts})
    return s, n


@pytest.mark.parametrize("side,edge,pred", [("hi", 5.43e9, 5.45e9), ("lo", 4.42e9, 4.47e9),
                                            ("hi", 5.10e9, 5.50e9), ("lo", 4.80e9, 4.40e9)])
def test_search_brackets_the_edge_to_rel_tol(side, edge, pred):
    s, n = run_search(side, edge, pred)
    f_in, f_out = s.bracket()
    assert abs(f_out - f_in) <= 0.0015 * min(f_in, f_out)
    assert min(f_in, f_out) <= edge <= max(f_in, f_out)
    assert abs(s.edge() - edge) <= 0.00075 * edge
    assert s.rounds <= 8


def test_search_near_prediction_takes_four_rounds_of_two():
    s, n = run_search("hi", 5.44e9, 5.45e9)
    assert s.rounds == 4 and n == 8


def test_search_gives_up_after_max_rounds():
    s = modelfit.EdgeSearch("hi", 5.0e9, max_rounds=2)
    for _ in range(2):
        s.update({f: True for f in s.points(2)})        # never an unlocked point
    with pytest.raises(RuntimeError):
        s.points(2)


def test_wanted_is_what_brings_the_bracket_within_tolerance():
    s = modelfit.EdgeSearch("hi", 5.0e9, rel_tol=0.0015)
    assert s.wanted(4) == 4                                  # no bracket yet
    s.update({5.0e9: True, 5.0e9 * 1.004: False})            # 0.4 %: 2 points make 0.13 %
    assert s.wanted(4) == 2
    s.update({5.0e9 * 1.001: False})                         # 0.1 %: done, still asks one
    assert s.done() and s.wanted(4) == 1


def test_share_splits_slots():
    a = modelfit.EdgeSearch("lo", 4.5e9)
    b = modelfit.EdgeSearch("hi", 5.4e9)
    assert modelfit.share(4, [a, b]) == [2, 2]
    assert modelfit.share(3, [a, b]) == [2, 1]
    assert modelfit.share(4, [a]) == [4]
    assert modelfit.share(4, []) == []
    b.update({5.4e9: True, 5.4e9 * 1.003: False})            # b needs one point more
    assert modelfit.share(4, [a, b]) == [3, 1]
