#!/usr/bin/env python3
"""Fits of the model bench (benches/model.py): pure functions on numbers and waveforms, no
simulation. Tested by tests/test_modelfit.py (inputs in tests/cases/, from make_model_cases.py).

The envelope model's steady states (free_running, h_linear): the model (model/lewlock_ilfd.sv)
integrates 2 C_s dV/dt = -Y V with Y = Y_T(w) + Y_N(a) + Dy0(a, A) + y1(a, A) e^{j theta}
on tables from the block runs (benches/modelblocks.py). Free-running (no injection) it settles
where Y_T(w) + Y_N(a) = 0: both parts, solved here on the same tables (linear interpolation),
give the code's free-running frequency and amplitude, which the parameter file carries. The
linearised half-width is H = g1 / (4 w C_s) with g1 = 2 |y1| at that amplitude and frequency.

Wake-up constants from the tank's differential voltage after EN rises (wake_fit): the model
holds the seed amplitude for T_BIAS after EN, then grows as da/dt = (a / TAU) (1 - (a / A)^2),
whose solution is a line in ln(1 / a^2 - 1 / A^2); that line is fitted to the half-cycle peaks
of the rise.

Edge search (EdgeSearch): a multi-point search for one locking edge, several trial frequencies
a round: with a bracket (a locked frequency inside, one that is not outside) the points split
it evenly; with one side known they step outwards (or inwards) from it, the step doubling each
round; with neither they straddle the prediction. Done when the bracket is at most rel_tol of
the frequency; the edge is its mid-point.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lockfit import half_cycle_peaks  # noqa: E402  (the envelope: one function for both)

SEED_WIN = 0.5e-9        # seed: sqrt(2) x rms of the tank voltage over this time after EN
FINAL_WIN = 5e-9         # final amplitude: median half-cycle peak over the last 5 ns
GROW_LO = 2.0            # growth fitted from 2 x the seed ...
GROW_HI = 0.8            # ... to 0.8 x the final amplitude


def interp_c(x, xs, ys):
    """Linear interpolation of a complex table ys(xs) at x (clamped at the ends)."""
    ys = np.asarray(ys)
    return complex(np.interp(x, xs, ys.real), np.interp(x, xs, ys.imag))


def free_running(f, y_t, a_grid, y_n):
    """The free-running state of the tables: (f0, a0) where Y_T(f0) + Y_N(a0) = 0, or None.

    f, y_t: the tank's table (Hz, S); a_grid, y_n: the core's departure Y_N(a) (V, S), rising
    in a. For each amplitude the frequency where B_T + B_N = 0 (B_T rising through zero, the
    crossing nearest the table's middle); then the amplitude where G_T + G_N = 0 there, found
    on a fine grid of amplitudes and refined by the secant. The largest such amplitude is the
    oscillation (G_T + G_N rising through zero: the net loss grows with amplitude)."""
    f = np.asarray(f, dtype=float)
    b_t = np.asarray(y_t).imag
    g_t = np.asarray(y_t).real

    def f_of(a):
        b = b_t + interp_c(a, a_grid, y_n).imag
        k = np.nonzero((b[:-1] < 0.0) & (b[1:] >= 0.0))[0]
        if k.size == 0:
            return None
        k = k[np.argmin(np.abs(f[k] - 0.5 * (f[0] + f[-1])))]
        return float(f[k] - b[k] * (f[k + 1] - f[k]) / (b[k + 1] - b[k]))

    def g_of(a):
        fa = f_of(a)
        if fa is None:
            return None, None
        return float(np.interp(fa, f, g_t) + interp_c(a, a_grid, y_n).real), fa

    grid = np.linspace(a_grid[0], a_grid[-1], 141)
    vals = [g_of(a) for a in grid]
    best = None
    for k in range(grid.size - 1):
        (g1, _), (g2, _) = vals[k], vals[k + 1]
        if g1 is None or g2 is None:
            continue
        if g1 < 0.0 <= g2:
            a0 = grid[k] - g1 * (grid[k + 1] - grid[k]) / (g2 - g1)
            best = (g_of(a0)[1], float(a0))
    return best


def h_linear(f, y_t, c_s, a_grid, y1_row, f0, a0):
    """The linearised half-width H = g1 / (4 w C_s), g1 = 2 |y1(a0)|, w and C_s at f0."""
    g1 = 2.0 * abs(interp_c(a0, a_grid, y1_row))
    return g1 / (4.0 * 2.0 * math.pi * f0 * float(np.interp(f0, f, c_s)))


def wake_fit(t, v, t_en):
    """Wake-up constants from the tank's differential voltage v(t) of an EN-rise run.

    The envelope is the half-cycle peaks of v. The seed is sqrt(2) x the rms of v over
    SEED_WIN after EN (the noise before the growth), the final amplitude the median peak over
    the last FINAL_WIN. The model's amplitude law da/dt = (a / TAU) (1 - (a / A)^2) solves to
        ln(1 / a^2 - 1 / A^2) = c - 2 t / TAU,
    a line in t: it is fitted (least squares) to the peaks of the rise from GROW_LO x seed to
    GROW_HI x A (the last peak below the lower level to the first at or above the upper), and
    T_BIAS is where the line gives the seed, counted from EN (at least 0).
    Returns dict(t_bias, tau, a_seed, a_final, t_lo, t_hi, n) (s, s, V, V, the fitted stretch,
    its number of peaks), or None when no such rise of at least 3 peaks is found."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    tp, ap = half_cycle_peaks(t, v)
    fin = ap[tp >= t[-1] - FINAL_WIN]
    win = (t >= t_en) & (t <= t_en + SEED_WIN)
    if fin.size < 10 or np.count_nonzero(win) < 10:
        return None
    a_final = float(np.median(fin))
    a_seed = float(math.sqrt(2.0) * np.sqrt(np.mean(v[win] ** 2)))
    lo, hi = GROW_LO * a_seed, GROW_HI * a_final
    if not (a_seed > 0.0 and hi > lo):
        return None
    up = np.nonzero((tp > t_en + SEED_WIN) & (ap >= hi))[0]
    if up.size == 0:
        return None
    k_hi = up[0]                                    # first peak at or above the upper level
    below = np.nonzero((ap[:k_hi] < lo) & (tp[:k_hi] >= t_en))[0]
    if below.size == 0:
        return None
    k_lo = below[-1] + 1                            # first peak of the rise above the lower
    if k_hi - k_lo < 3:
        return None
    tt, aa = tp[k_lo:k_hi], ap[k_lo:k_hi]
    y = np.log(1.0 / aa ** 2 - 1.0 / a_final ** 2)
    slope, icpt = np.polyfit(tt - tt[0], y, 1)
    if not slope < 0.0:
        return None
    tau = -2.0 / slope
    y_seed = math.log(1.0 / a_seed ** 2 - 1.0 / a_final ** 2)
    t_cross = tt[0] + (y_seed - icpt) / slope          # where the line gives the seed
    return dict(t_bias=max(0.0, t_cross - t_en), tau=tau, a_seed=a_seed, a_final=a_final,
                t_lo=float(tt[0]), t_hi=float(tt[-1]), n=int(tt.size))


class EdgeSearch:
    """Multi-point search for one locking edge ('lo' or 'hi') around a predicted frequency.

    locked frequencies lie inside the range: above the low edge, below the high edge."""

    def __init__(self, side, pred, step=0.015, rel_tol=0.0015, max_rounds=8):
        if side not in ("lo", "hi"):
            raise ValueError("side is 'lo' or 'hi'")
        if not (pred > 0.0 and step > 0.0 and rel_tol > 0.0):
            raise ValueError("pred, step and rel_tol must be positive")
        self.side, self.pred, self.step, self.rel_tol = side, pred, step, rel_tol
        self.out_dir = 1.0 if side == "hi" else -1.0   # direction out of the range
        self.max_rounds = max_rounds
        self.rounds = 0
        self.trials = {}                               # f -> locked

    def bracket(self):
        """(f_in, f_out): the locked frequency nearest the edge from inside, and the unlocked
        one nearest from outside that lies beyond it (either may be None)."""
        s = self.out_dir
        outs = [f for f, lk in self.trials.items() if not lk]
        f_out = min(outs, key=lambda f: s * f) if outs else None
        ins = [f for f, lk in self.trials.items() if lk and (f_out is None or s * f < s * f_out)]
        f_in = max(ins, key=lambda f: s * f) if ins else None
        return f_in, f_out

    def done(self):
        f_in, f_out = self.bracket()
        return f_in is not None and f_out is not None and \
            abs(f_out - f_in) <= self.rel_tol * min(f_in, f_out)

    def edge(self):
        """Mid-point of the final bracket (None before done())."""
        if not self.done():
            return None
        f_in, f_out = self.bracket()
        return 0.5 * (f_in + f_out)

    def wanted(self, k):
        """How many of k trial points the next round can use: with a bracket, the fewest that
        bring it within rel_tol (k points split it in k + 1); otherwise all k."""
        f_in, f_out = self.bracket()
        if f_in is None or f_out is None:
            return k
        r = abs(f_out - f_in) / (self.rel_tol * min(f_in, f_out))
        return max(1, min(k, int(math.ceil(r - 1e-9)) - 1))

    def points(self, k):
        """k trial frequencies for the next round."""
        if k < 1:
            raise ValueError("k must be >= 1")
        if self.rounds >= self.max_rounds:
            raise RuntimeError("edge search (%s): no bracket of %.2g after %d rounds"
                               % (self.side, self.rel_tol, self.rounds))
        f_in, f_out = self.bracket()
        s = self.out_dir
        grow = 2.0 ** max(0, self.rounds - 1)
        if f_in is not None and f_out is not None:
            return [f_in + (f_out - f_in) * j / (k + 1.0) for j in range(1, k + 1)]
        if f_in is not None:                           # step outwards from the locked point
            return [f_in * (1.0 + s * self.step * grow * j) for j in range(1, k + 1)]
        if f_out is not None:                          # step inwards from the unlocked point
            return [f_out * (1.0 - s * self.step * grow * j) for j in range(1, k + 1)]
        if k == 1:
            return [self.pred]
        return [self.pred * (1.0 + self.step * (2.0 * j / (k - 1.0) - 1.0)) for j in range(k)]

    def update(self, results):
        """results: {f: locked} of one round."""
        self.trials.update({float(f): bool(lk) for f, lk in results.items()})
        self.rounds += 1


def share(n, active):
    """Split n trial slots of a round over the active searches: as evenly as possible (the
    first ones get the remainder), none more than it can use (EdgeSearch.wanted); slots that
    one cannot use go to the others. Returns a list of counts, one per active search."""
    if not active:
        return []
    want = [s.wanted(n) for s in active]
    got = [0] * len(active)
    left = n
    while left > 0:
        open_ = [i for i in range(len(active)) if got[i] < want[i]]
        if not open_:
            break
        for i in open_:
            if left == 0:
                break
            got[i] += 1
            left -= 1
    return got
