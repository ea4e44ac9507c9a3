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


# --- the envelope model's steady states, on the Adler tables ------------------------------------

def adler_tables():
    """The generator's Adler tables of code 1 as arrays: f, Y_T, C_s, the amplitude grid, Y_N and
    the -10 dBm row of y1."""
    f, y_t = cases.tank_table(1)
    a_grid = [cases.DA * k for k in range(cases.NA)]
    y_n = [-cases.G_REST * a / cases.A_FREE + 0j for a in a_grid]
    y1 = [cases.y1_of(cases.A_LEVELS[1]) + 0j] * cases.NA
    return f, y_t, np.full(f.size, cases.C_S), a_grid, y_n, y1


def test_free_running_is_where_the_tables_balance():
    f, y_t, c_s, a_grid, y_n, _ = adler_tables()
    f0, a0 = modelfit.free_running(f, y_t, a_grid, y_n)
    assert f0 == pytest.approx(cases.F0_CODES[1], rel=1e-9)
    assert a0 == pytest.approx(cases.A_FREE, rel=1e-6)


def test_free_running_none_when_the_core_never_wins():
    f, y_t, c_s, a_grid, y_n, _ = adler_tables()
    assert modelfit.free_running(f, y_t - 2 * cases.G_REST, a_grid, y_n) is None


def test_h_linear_is_g1_over_4_w_c_s():
    f, y_t, c_s, a_grid, _, y1 = adler_tables()
    h = modelfit.h_linear(f, y_t, c_s, a_grid, y1, cases.F0_CODES[1], cases.A_FREE)
    assert h == pytest.approx(cases.H10 * cases.A_LEVELS[1] / cases.A10, rel=1e-9)


# --- wake-up constants ------------------------------------------------------------------------

def test_wake_cases_match_generator(tmp_path):
    cases.write_cases(str(tmp_path))
    for name in ("wake_tank.txt", "wake_flat.txt", "model_params.svh", "model_tables.svh"):
        with open(os.path.join(CASES, name)) as a, open(str(tmp_path / name)) as b:
            assert a.read() == b.read(), name


def test_wake_fit_recovers_the_model_law():
    t, v = lockfit.load_wrdata(os.path.join(CASES, "wake_tank.txt"))
    w = modelfit.wake_fit(t, v, cases.T_EN)
    assert w is not None
    # half-cycle peaks of a 10 ps sampled 2.44 GHz tone read at most 1.2 % low
    # (1 - cos(pi 10 ps / 205 ps)); the fitted stretch holds four peaks: TAU within 3 % and
    # T_BIAS within 30 ps of the generator's
    assert w["tau"] == pytest.approx(cases.TAU, rel=0.03)
    assert w["t_bias"] == pytest.approx(cases.T_BIAS, abs=30e-12)
    assert w["a_final"] == pytest.approx(cases.A_FINAL, rel=0.013)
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
