#!/usr/bin/env python3
"""Fits of the model bench (benches/model.py): pure functions on numbers and waveforms, no
simulation. Tested by tests/test_modelfit.py (inputs in tests/cases/, from make_model_cases.py).

Locking half-width from a locked-phase pair. The model (model/lewlock_ilfd.sv) writes Adler's
equation in theta = 2 psi, psi the output's phase against half the input (mod 180 deg, as
benches/lockfit.py measures it):
    d(theta)/dt = 2 * 2 pi [ (f/2 - f0) - (f/2) H sin(theta) ]
Locked, sin(theta + phi0) = u / H with u = 1 - 2 f0 / f (phi0: whatever fixed offset the
measured phase carries). Two locked runs at f = 2 f0 / (1 -+ D) (i.e. 2 f0 (1 +- D) to first
order) have u = +-D, so theta+ - theta- = 2 asin(D / H) and
    H = D / sin((theta+ - theta-) / 2)
independent of phi0. theta rises with f on the stable branch, where both theta + phi0 lie in
(-90, 90) deg: the difference must lie in (0, 180) deg.

H(a) = H0 + H1 a: the line through two (amplitude, H) points.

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

import numpy as np

SEED_WIN = 0.5e-9        # seed: sqrt(2) x rms of the tank voltage over this time after EN
FINAL_WIN = 5e-9         # final amplitude: median half-cycle peak over the last 5 ns
GROW_LO = 2.0            # growth fitted from 2 x the seed ...
GROW_HI = 0.8            # ... to 0.8 x the final amplitude


def pair_delta_deg(psi_lo_deg, psi_hi_deg):
    """theta+ - theta- (deg, in [0, 360)) from the two locked phases psi (deg, mod 180) at the
    lower and upper frequency of a pair: theta = 2 psi."""
    return (2.0 * psi_hi_deg - 2.0 * psi_lo_deg) % 360.0


def h_from_pair(delta_deg, d):
    """H = D / sin(delta / 2) for a pair at u = +-D; None off the stable branch (delta not in
    (0, 180) deg) or for D <= 0."""
    if not (d > 0.0) or not (0.0 < delta_deg < 180.0):
        return None
    return d / math.sin(math.radians(delta_deg) / 2.0)


def pair_freqs(f0, d):
    """The pair's injection frequencies 2 f0 / (1 + D), 2 f0 / (1 - D): u = 1 - 2 f0 / f = -+D."""
    if not (0.0 < d < 1.0):
        raise ValueError("D must lie in (0, 1)")
    return 2.0 * f0 / (1.0 + d), 2.0 * f0 / (1.0 - d)


def model_edges(f0, h):
    """The model's locking edges at half-width H: 2 f0 / (1 + H), 2 f0 / (1 - H)."""
    if not (0.0 <= h < 1.0):
        raise ValueError("H must lie in [0, 1)")
    return 2.0 * f0 / (1.0 + h), 2.0 * f0 / (1.0 - h)


def h_line(a1, h1, a2, h2):
    """(H0, H1) of the line H = H0 + H1 a through (a1, h1) and (a2, h2)."""
    if a1 == a2:
        raise ValueError("the two amplitudes are equal")
    slope = (h2 - h1) / (a2 - a1)
    return h1 - slope * a1, slope


def half_cycle_peaks(t, v):
    """(tp, ap): time and magnitude of the largest |v| sample in each half-cycle (between
    successive sign changes of v)."""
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
