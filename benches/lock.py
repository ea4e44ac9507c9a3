#!/usr/bin/env python3
"""lock: trim search and lock bench of lewlock-divider (DR7, DR9, DR12 in the review table).

A command bench: it writes its own ngspice decks, each including $SIGNOFF_HEADER (models,
corner) and $SIGNOFF_NETLIST (the extracted core and the buffer), and the levels above them
(coils, top, the control logic's kit cells). Without signoff (make main) it uses
build/models_<corner>.spice (corner from the environment variable LEWLOCK_CORNER: tt, the
default, ss_cold or ff_hot; each file sets .temp and .param vdd, and the bench takes its supply
from it), the core's capacitance-only extraction build/extracted/core.spice (as sign-off
simulates it; `signoff extract signoff/core.toml` writes it, and make main does so first), or
with LEWLOCK_SCHEMATIC=1 the core's schematic, and the buffer in build/xschem/.
IREF is fed by a PMOS mirror on its own supply (20 uA with real compliance): with EN = 0 the
pin draws no current (R15), so an ideal current source would have nowhere to go.

Runs, all from the project's own circuit, with the logic at transistor level:
  1. code pick: per code a 10 ns free-running run, EN = 1 from the DC point, started at full
     amplitude by a 7 mA current in the primary coil at t = 0 (the coil current of a 1.1 V
     swing at 2.4 GHz); f0 from the output's zero crossings after 5 ns.
  2. noise: a .noise run at the DC point of each bracketing code gives the tank's input-referred
     current noise density at f0; the seed of every wake-up run is a current across TP-TN of
     that density over the band 0.5 f0 to 1.5 f0 (where the tank selects its start-up from):
     sine tones spaced 1 / (run length), each of complex Gaussian amplitude from numpy's seeded
     generator (Rayleigh magnitude, uniform phase), never a larger kick (R13: trrandom cannot be
     reseeded under sign-off's `.option seed`, which sets the mismatch draw and is never changed
     here). Tones set no breakpoints; a PWL of white samples every 5 ps, the earlier form, set
     one each 5 ps and took 2.5 times as long a run. The generator's seed is (4242, draw,
     sample): draw counts the noise draws of one run, sample is SIGNOFF_SEED (0 at a corner).
  3. the two codes whose 2 f0 bracket 4.88 GHz: EN-rise runs at 4.76 and 5.00 GHz, -10 dBm
     (283 mV peak open-circuit from 100 Ohm differential); each judged by benches/lockfit.py;
     the code that locks more edges is kept; where both lock both edges, the one with the larger
     three-phase worse-edge margin (below; its 4.88 GHz run is made for both) (DR7).
  4. the kept code at 4.88 GHz: lock, output swing, supply power.
  4b. at a corner (SIGNOFF_SEED unset), two more runs of each of the kept code's two band edges
     with EN stepped across one output period (R24): run k of N_DRAWS = 3 (k = 0, 1, 2) has EN
     rising at T_EN + k / 3 x (2 / f_in), so that EN meets the injection at three phases of
     the output cycle; run 0 is the code choice's run of step 3. Each run has its own noise
     draw as well (draw k; R13: one draw of seed noise is one start-up of many). The wake-up
     time of an edge is the worst of the three runs, each measured from its own EN rise
     (lockfit's t_en), and an edge locks only if every run locks (R6, R24). A mismatch sample
     makes one run per edge (k = 0).
  4c. two direct edge trials of the kept code, 1.0 % beyond each band edge (4.76 GHz / 1.01
     and 5.00 GHz x 1.01; R32): benches/edgetrial.py, 30 ns from full amplitude (EN = 1 from
     the DC point, the 7 mA kick, injection from t = 0), judged on the output and on the tank's
     envelope against the envelope of the 4.88 GHz run of step 4 (its TP-TN over the last
     32 output cycles, where it is locked; no run of its own), or, when that envelope is still
     settling at the run's end (lockfit.tank_check), of one 80 ns run of the same code, noise
     and draw (a_ref_run_ns says which). Mismatch samples too.
  5. -16 dBm at 4.82, 4.89, 4.96 GHz, unless SIGNOFF_SEED is set (a mismatch sample), with
     each of the two codes whose 2 f0 bracket 4.89 GHz: the -16 dBm band's code is picked on
     its own, as a radio would calibrate it. band16_code is a code that locks all three points
     (the -10 dBm code first), else the one that locks most; band16_locked is 1 when it locks
     all three.
Runs that do not wait on each other go to a pool of LOCK_JOBS threads (default 2), each
waiting on one single-threaded ngspice: the four code picks, the bracketing codes' edge runs,
their 4.88 GHz runs, the kept code's further EN phases, the -16 dBm runs of both bracketing
codes and the two edge trials. A result is printed in the order above whatever order the
runs end in.
Margins (percent of the band edge; R5, R32): what the runs show, never more. margin_low_pct is
1.0 when the edge trial at 4.76 GHz / 1.01 locks and every 4.76 GHz run of step 3/4b locks;
0.0 when those 4.76 GHz runs lock and the trial does not; -100 when a 4.76 GHz run does not
lock, or when the 4.88 GHz run does not lock or neither its tank envelope nor the 80 ns
run's is steady over the window (lockfit.tank_check: no reference envelope, so no trials are
run). The same for margin_high_pct at 5.00 GHz x 1.01. margin_pct is the worse of the two:
the lock_margin rows ask for 1.0, i.e. both trials locked.
The three-phase fit (printed with the prefix fit_, and h_pct): the locked phases at 4.76, 4.88
and 5.00 GHz (theta_i, twice the tank's phase against half the input, from TP-TN so that the
buffer's delay does not tilt them; the phase-0 runs) give the centre fc, the half-width H and
the phase offset phi0 of Adler's sin(theta_i + phi0) = (f_i - fc) / (H fc): three equations,
three unknowns, on the stable branch (|theta_i + phi0| < 90 deg). fit_margin_low = (f_lo - fc
(1 - H)) / f_lo, fit_margin_high = (fc (1 + H) - f_hi) / f_hi. It chooses between the two
bracketing codes (step 3) and gives h_pct; it is no margin figure, since it over-reads an edge
that does not follow Adler's law (R32: at ss_cold, code 2, the fit's upper margin is 4.30 %
where bisected edges show 2.69 %; benches/design/edges.py, make edges).
The two-phase figures of each bracketing code (centre 2 f0 from the code pick) are printed as
well, with the suffix _cK.
Prints "name = number": band_locked, code, noise_draws, en_phases, wake_ns_low, wake_ns_high
(worst of the EN phases), wake_ns_low_phK, wake_ns_high_phK (each phase's run, from its own EN
rise; 40 when not locked), swing_mvpp, supply_mw, margin_pct, margin_low_pct, margin_high_pct
(edge trials), trial_low_locked, trial_high_locked, trial_low_ghz, trial_high_ghz,
trial_low_a_mean_v, trial_high_a_mean_v, a_ref_v (the reference tank envelope), a_ref_run_ns
(that run's length after EN), h_pct,
fit_fc_ghz, fit_h_pct, fit_margin_low_pct, fit_margin_high_pct, fit_margin_pct (three-phase,
kept code), band16_locked (not in mismatch samples), fosc_cK_ghz, h_pct_cK, margin_low_pct_cK,
margin_high_pct_cK. margin_pct = -100 also when no code oscillates; h_pct is left out when the
kept code does not lock all three points or no stable solution exists.
A circuit that does not lock prints band_locked = 0 and wake times of the whole run (40 ns);
the bench exits non-zero only when a simulation fails.
"""

import contextlib
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import lockfit  # noqa: E402

F_LO, F_MID, F_HI = 4.76e9, 4.88e9, 5.00e9
F16 = (4.82e9, 4.89e9, 4.96e9)
A10 = 0.2830 / 2          # -10 dBm: 283 mV peak open-circuit differential, 141.5 mV a side
A16 = A10 * 10 ** (-6 / 20)
T_EN = 1e-9               # EN rises at 1 ns (50 ps edge)
T_RUN = 40e-9             # each wake-up run lasts 40 ns after EN
T_REF = 80e-9             # the edge trials' reference run when the 4.88 GHz run's tank is still
                          # settling at its end (step 4c)
T_PICK = 10e-9
TMAX = 5e-12              # largest time step of every transient here, as in the start-up bench
NOISE_BAND = (0.5, 1.5)   # seed-noise tones from 0.5 f0 to 1.5 f0 of the code
SEED_BASE = 4242
JOBS = max(1, int(os.environ.get("LOCK_JOBS", "2")))   # ngspice runs of one bench at once
N_DRAWS = 3               # runs of the kept code's band edges at a corner: EN phases and noise
                          # draws 0..N_DRAWS-1 (R6, R13, R24)
MARGIN_STEP = 0.01        # the edge trials sit 1.0 % beyond each band edge (R32): the margin row
T_TRIAL = 30e-9           # edge trial length, as the model bench's trials


# Held around every ngspice run of this module: a context manager factory. The lock bench and
# make main leave it as is (their pool bounds their runs); the recorded sweeps
# (benches/sweeps/) set it to a slot of their pool, which bounds the runs at once across
# processes.
SLOT = contextlib.nullcontext


class SimError(Exception):
    pass


def corner_models(corner):
    """build/models_<corner>.spice and the supply it sets (.param vdd=...)."""
    path = os.path.join(ROOT, "build", "models_%s.spice" % corner)
    if not os.path.isfile(path):
        raise SystemExit("lock: no %s (run make models; corners tt, ss_cold, ff_hot)" % path)
    vdd = None
    with open(path) as fh:
        for ln in fh:
            if ln.lower().startswith(".param vdd="):
                vdd = float(ln.split("=", 1)[1])
    if vdd is None:
        raise SystemExit("lock: %s sets no vdd" % path)
    return path, vdd


def env():
    e = dict(
        header=os.environ.get("SIGNOFF_HEADER"),
        netlist=os.environ.get("SIGNOFF_NETLIST"),
        rundir=os.environ.get("SIGNOFF_DIR"),
        seed=os.environ.get("SIGNOFF_SEED"),
        models=None,
    )
    if e["header"]:
        e["vdd"] = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    else:
        corner = os.environ.get("LEWLOCK_CORNER", "tt")
        e["models"], e["vdd"] = corner_models(corner)
        e["rundir"] = e["rundir"] or os.path.join(ROOT, "build", "lock_%s" % corner)
    e["rundir"] = e["rundir"] or os.path.join(ROOT, "build", "lock")
    os.makedirs(e["rundir"], exist_ok=True)
    return e


def includes(e):
    lines = []
    lines.append(".include %s" % (e["header"] or e["models"]))
    if e["netlist"]:
        lines.append(".include %s" % e["netlist"])
    else:
        # the core (its extraction, or its schematic: spice/core.spice over its leaves) and the
        # buffer
        core = ("build/layout/core_lvs.spice" if os.environ.get("LEWLOCK_SCHEMATIC")
                else "build/extracted/core.spice")
        for f in (core, "build/xschem/buf.spice"):
            lines.append(".include %s/%s" % (ROOT, f))
    # the coil model; a design run outside CI may name a crossing's copy of it in
    # LEWLOCK_COILS (benches/design/coil_variant.py writes them; doc/crossings.md)
    coils = os.environ.get("LEWLOCK_COILS") or os.path.join(ROOT, "spice", "coils.spice")
    if not os.path.isfile(coils):
        raise SystemExit("lock: no coil model %s" % coils)
    lines.append(".include %s" % coils)
    for f in ("spice/lewlock.spice", "build/ctrl/lewlock_ctrl.spice"):
        lines.append(".include %s/%s" % (ROOT, f))
    lines.append(".param vdd=%g" % e["vdd"])
    return "\n".join(lines)


def circuit(e, code, fin, amp, en_pwl):
    c0 = e["vdd"] if code in (1, 3) else 0.0
    c1 = e["vdd"] if code >= 2 else 0.0
    return """%s
Vdd vdd 0 {vdd}
* IREF: 20 uA from a PMOS mirror on its own supply (real compliance; VDD at most with EN = 0)
Vddr vddr 0 {vdd}
Iset irg 0 20u
XMr1 irg irg vddr vddr sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMr2 iref irg vddr vddr sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ven en 0 %s
Vc0 code0 0 %g
Vc1 code1 0 %g
Vsp sp 0 sin(0 %g %g)
Vsn sn 0 sin(0 %g %g)
Rsp sp injp 50
Rsn sn injn 50
Xdut vdd 0 injp injn iref en code0 code1 outp outn tp tn lewlock
Col1 outp 0 50f
Col2 outn 0 50f
""" % (includes(e), en_pwl, c0, c1, amp, fin, -amp, fin)


def run(e, name, deck):
    path = os.path.join(e["rundir"], name + ".sp")
    log = os.path.join(e["rundir"], name + ".log")
    with open(path, "w") as fh:
        fh.write(deck)
    with SLOT():
        p = subprocess.run(["ngspice", "-b", path], cwd=e["rundir"], capture_output=True,
                           text=True)
    text = p.stdout + p.stderr
    with open(log, "w") as fh:
        fh.write(text)
    if p.returncode != 0 or any(ln.lower().startswith("error") for ln in text.splitlines()):
        raise SimError("%s: ngspice failed (exit %d), see %s" % (name, p.returncode, log))
    for w in lockfit.log_errors(text):
        raise SimError("%s: ngspice log says '%s' (%s)" % (name, w, log))
    return text


def pick_f0(e, code):
    """Free-running output frequency of one code, from a 10 ns run started at full amplitude."""
    name = "pick_c%d" % code
    data = os.path.join(e["rundir"], name + ".txt")
    deck = "lock code pick, code %d\n%s\nIkick tn tp pwl(0 7m 10p 0)\n.control\nset num_threads=1\n" \
           "save outp outn tp tn\ntran %g %g\nwrdata %s v(tp) v(tn)\n.endc\n.end\n" % (
               code, circuit(e, code, 4.88e9, 0.0, "dc {vdd}"), TMAX, T_PICK, data)
    run(e, name, deck)
    t, v = lockfit.load_wrdata(data)
    tk = lockfit.rising_crossings(t, v)
    tk = tk[tk > 5e-9]
    if tk.size < 4:
        return None
    return (tk.size - 1) / (tk[-1] - tk[0])


class TankNoise:
    """The tank's input-referred current noise: density (A / sqrt(Hz), one-sided) at f0 (Hz)."""

    def __init__(self, density, f0):
        self.density, self.f0 = density, f0


def bracket(f0, f_in):
    """The two codes whose 2 f0 bracket f_in (code 0 is the highest), or the nearest code and
    its neighbour towards f_in when none do."""
    for k in range(3):
        if k in f0 and k + 1 in f0 and 2 * f0[k] >= f_in >= 2 * f0[k + 1]:
            return [k, k + 1]
    if not f0:
        return []
    k = min(f0, key=lambda c: abs(2 * f0[c] - f_in))
    return sorted({k, min(3, k + 1) if 2 * f0[k] > f_in else max(0, k - 1)})


def tank_noise(e, code, f0):
    """The tank's input-referred current noise density across TP-TN at f0, at the DC point."""
    name = "noise_c%d" % code
    deck = "lock noise, code %d\n%s\nIac tn tp dc 0 ac 1\n.control\nset num_threads=1\n" \
           "noise v(tp,tn) iac lin 1 %g %g\nsetplot noise1\nlet sn = inoise_spectrum\n" \
           "echo \"inoise = $&sn\"\n.endc\n.end\n" % (
               code, circuit(e, code, 4.88e9, 0.0, "dc {vdd}"), f0, f0)
    text = run(e, name, deck)
    for ln in text.splitlines():
        if ln.startswith("inoise = "):
            return TankNoise(float(ln.split("=")[1]), f0)
    raise SimError("%s: no input-referred noise in the log" % name)


def noise_tones(noise, tstop, seed, draw):
    """Current sources across TP-TN: the tank's noise over NOISE_BAND as sine tones spaced
    df = 1 / tstop. Tone k has the complex amplitude density * sqrt(df) * (X + jY) with X, Y
    standard normal, so its mean power |.|^2 / 2 is density^2 df: the one-sided density. numpy's
    generator seeded with (SEED_BASE, draw, sample): fixed for a given draw and mismatch sample,
    different between draws (R13)."""
    rng = np.random.default_rng([SEED_BASE, draw, seed])
    df = 1.0 / tstop
    ks = np.arange(int(math.ceil(NOISE_BAND[0] * noise.f0 / df)),
                   int(math.floor(NOISE_BAND[1] * noise.f0 / df)) + 1)
    z = rng.standard_normal(ks.size) + 1j * rng.standard_normal(ks.size)
    z *= noise.density * math.sqrt(df)
    return "\n".join("Inz%d tp tn sin(0 %.5g %.8g 0 0 %.2f)" % (i, abs(z[i]), ks[i] * df,
                                                              math.degrees(np.angle(z[i])))
                     for i in range(ks.size))


def en_time(fin, k, n):
    """EN's rise of EN phase k of n at input fin: T_EN + k / n x one output period (2 / fin);
    the injection starts at phase 0 at t = 0 (R24)."""
    return T_EN + float(k) / n * 2.0 / fin


def wake_run(e, code, fin, amp, noise, tag, draw=0, t_en=T_EN, t_run=T_RUN):
    """EN rises at t_en (default T_EN; en_time for another EN phase) with injection present and
    the run lasts t_run (default T_RUN) after it; returns lockfit's result on the output
    (wake_ns from t_en), the run's figures, and the tank's locked phase (deg, mod 180, from
    TP-TN; None if not locked)."""
    name = "run_%s" % tag
    data = os.path.join(e["rundir"], name + ".txt")
    tank = os.path.join(e["rundir"], name + "_tank.txt")
    tstop = t_en + t_run
    en = "pwl(0 0 %.8g 0 %.8g {vdd})" % (t_en, t_en + 50e-12)
    seed = int(e["seed"]) if e["seed"] else 0
    deck = """lock run %s
%s
%s
.control
set num_threads=1
save outp outn tp tn vdd#branch
tran %g %g
wrdata %s v(outp) v(outn)
wrdata %s v(tp) v(tn)
let vo = v(outp) - v(outn)
meas tran opp pp vo from=%g to=%g
meas tran ivdd avg vdd#branch from=%g to=%g
let pmw = -ivdd*%g*1e3
let swing = opp*1e3
echo "run_swing_mvpp = $&swing"
echo "run_supply_mw = $&pmw"
.endc
.end
""" % (tag, circuit(e, code, fin, amp, en), noise_tones(noise, tstop, seed, draw), TMAX, tstop,
       data, tank, tstop - 5e-9, tstop, tstop - 10e-9, tstop, e["vdd"])
    text = run(e, name, deck)
    t, v = lockfit.load_wrdata(data)
    res = lockfit.fit(t, v, fin, tstop, t_en=t_en, log_text=text)
    figs = {}
    for ln in text.splitlines():
        if ln.startswith("run_") and " = " in ln:
            k, val = ln.split(" = ")
            figs[k[4:]] = float(val)
    phase = None
    if res["locked"]:
        tt, vt = lockfit.load_wrdata(tank)
        rt = lockfit.fit(tt, vt, fin, tstop, t_en=t_en, log_text=text, min_pp=0.0)
        phase = rt["phase_deg"] if rt["locked"] else None
    return res, figs, phase


def adler_margins(fc, runs):
    """Solve sin(theta_i + phi0) = (f_i - fc) / (H fc) from two locked phases.

    runs: {f_in: phase_deg (output against half the input, mod 180)}. Returns (H, margin_low,
    margin_high) in fractions, or None when no stable solution exists."""
    (fl, pl), (fh, ph) = sorted(runs.items())
    al, ah = (fl - fc) / fc, (fh - fc) / fc
    best = None
    for sign in (1.0, -1.0):
        tl, th = sign * 2.0 * pl, sign * 2.0 * ph          # theta = 2 x output phase, mod 360
        d = (th - tl + 180.0) % 360.0 - 180.0
        if d <= 0.0:                                        # theta rises with f_in (Adler)
            continue
        for phi0 in np.arange(-180.0, 180.0, 0.01):
            xl = math.radians(((tl + phi0 + 180.0) % 360.0) - 180.0)
            xh = xl + math.radians(d)
            if not (-math.pi / 2 < xl < math.pi / 2 and -math.pi / 2 < xh < math.pi / 2):
                continue
            if abs(math.sin(xl)) < 1e-6:
                continue
            h = al / math.sin(xl)
            if h <= 0:
                continue
            err = abs(h * math.sin(xh) - ah)
            if best is None or err < best[0]:
                best = (err, h)
    if best is None or best[0] > 0.002:
        return None
    h = best[1]
    return h, (fl - fc * (1 - h)) / fl, (fc * (1 + h) - fh) / fh


def adler3(runs):
    """Centre, half-width and margins from three locked phases (R5).

    runs: {f_in: phase_deg} at three input frequencies (phase of the tank against half the
    input, mod 180). theta_i = 2 phase_i (mod 360); on the stable branch theta rises with f_in
    and all theta_i + phi0 lie in (-90, 90) deg. With x_i = sin(theta_i + phi0), Adler's law
    f_i = fc + H fc x_i is a straight line in x: phi0 is the offset that puts the three points
    on one line (found by a scan and bisection), then fc and H fc are its intercept and slope.
    Returns dict(fc, h, m_low, m_high, phi0_deg) (fractions; fc in Hz), or None when no
    stable solution exists."""
    (f1, p1), (f2, p2), (f3, p3) = sorted(runs.items())
    sols = []
    for sign in (1.0, -1.0):
        t1, t2, t3 = (sign * 2.0 * p for p in (p1, p2, p3))
        d1 = (t2 - t1) % 360.0
        d2 = (t3 - t2) % 360.0
        if d1 + d2 >= 180.0 or d1 <= 0.0 or d2 <= 0.0:
            continue

        def xs(a):
            return [math.sin(math.radians(a + d)) for d in (0.0, d1, d1 + d2)]

        def g(a):                              # zero when the three points are collinear
            x1, x2, x3 = xs(a)
            return (f2 - f1) * (x3 - x2) - (f3 - f2) * (x2 - x1)

        lo, hi = -90.0 + 1e-6, 90.0 - d1 - d2 - 1e-6   # a = theta_1 + phi0 on the branch
        grid = np.linspace(lo, hi, 2001)
        vals = [g(a) for a in grid]
        for k in range(len(grid) - 1):
            if vals[k] == 0.0 or vals[k] * vals[k + 1] < 0.0:
                a, b = grid[k], grid[k + 1]
                for _ in range(60):
                    m = 0.5 * (a + b)
                    if g(a) * g(m) <= 0.0:
                        b = m
                    else:
                        a = m
                a = 0.5 * (a + b)
                x1, x2, x3 = xs(a)
                slope = (f3 - f1) / (x3 - x1)          # H fc
                fc = f1 - slope * x1
                h = slope / fc
                if h > 0.0:
                    sols.append(dict(fc=fc, h=h, m_low=(f1 - fc * (1 - h)) / f1,
                                     m_high=(fc * (1 + h) - f3) / f3,
                                     phi0_deg=a - t1, spread=d1 + d2))
    if not sols:
        return None
    return min(sols, key=lambda r: r["spread"])


def start_edges(ex, e, code, noise, draws, n_phases=N_DRAWS):
    """Submit the two band-edge runs of one code to the pool ex: run k of draws has noise draw k
    and EN at en_time(f, k, n_phases). Returns [(frequency, k, EN time, future)]."""
    runs = []
    for f, tag in ((F_LO, "lo"), (F_HI, "hi")):
        for d in draws:
            t_en = en_time(f, d, n_phases)
            runs.append((f, d, t_en, ex.submit(wake_run, e, code, f, A10, noise,
                                               "c%d_%s_d%d" % (code, tag, d), d, t_en=t_en)))
    return runs


def edge_results(code, runs, n_phases=N_DRAWS, edges=None):
    """The band-edge runs of start_edges, in their order, added to edges (a result of this
    function, or None). Returns {f: dict(locked, wake, first, phase, runs)}: locked only if every
    run locks; wake the worst wake_ns of the runs (ns from each run's own EN; None unless
    locked); first and phase lockfit's result and the tank phase of the first run (EN phase 0);
    runs [(k, EN time, lockfit result)]."""
    out = edges if edges is not None else {}
    for f, d, t_en, fut in runs:
        res, _, ph = fut.result()
        ed = out.setdefault(f, dict(locked=True, wake=None, first=res, phase=ph, runs=[]))
        ed["runs"].append((d, t_en, res))
        ed["locked"] = ed["locked"] and res["locked"]
        w = [r["wake_ns"] for _, _, r in ed["runs"] if r["locked"]]
        ed["wake"] = max(w) if ed["locked"] else None
        print("c%d %.2f GHz EN phase %d/%d (EN at %.4f ns), draw %d: %s" % (
            code, f * 1e-9, d, n_phases, t_en * 1e9, d, "locked, wake %.3f ns" % res["wake_ns"]
            if res["locked"] else "not locked, " + res["reason"].replace("=", " ")))
    return out


def centre_envelope(e, tag, res):
    """The tank's mean envelope (V) in the locked run run_<tag> (wake_run's result res on the
    output): lockfit.tank_check's mean half-cycle peak of TP-TN over the output's fit window,
    as benches/edgetrial.py takes it (R23). None, and the reason, when the run is not locked or
    its envelope is not steady there."""
    if not res["locked"]:
        return None, "the 4.88 GHz run is not locked"
    tt, vt = lockfit.load_wrdata(os.path.join(e["rundir"], "run_%s_tank.txt" % tag))
    tc = lockfit.tank_check(tt, vt, res["t_first"], res["t_last"], None)
    if not tc["ok"]:
        return None, "the 4.88 GHz run's tank envelope is not steady: " + tc["reason"]
    return tc["a_mean_v"], ""


def start_trials(ex, e, code, a_ref):
    """Submit the two edge trials of one code, MARGIN_STEP beyond each band edge (R32), to the
    pool ex. Returns [(side, frequency, future of edgetrial.trial)]."""
    import edgetrial                     # here: edgetrial imports this module
    return [(side, f, ex.submit(edgetrial.trial, e, code, f, "c%d_m%s" % (code, side), T_TRIAL,
                                a_ref))
            for side, f in (("low", F_LO / (1 + MARGIN_STEP)), ("high", F_HI * (1 + MARGIN_STEP)))]


def main():
    e = env()
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        return measure(e, ex)


def measure(e, ex):
    out = []
    mismatch = bool(e["seed"])
    try:
        f0 = {}
        picks = [ex.submit(pick_f0, e, code) for code in range(4)]
        for code in range(4):
            f = picks[code].result()
            if f is not None:
                f0[code] = f
                out.append("fosc_c%d_ghz = %.4f" % (code, f * 1e-9))
        # the two codes whose 2 f0 bracket 4.88 GHz (code 0 is the highest)
        cand = bracket(f0, F_MID)
        results = {}
        for code in cand:
            results[code] = dict(noise=tank_noise(e, code, f0[code]), mid=None, a3=None)
        runs = {code: start_edges(ex, e, code, results[code]["noise"], [0]) for code in cand}
        for code in cand:
            r = results[code]["edges"] = edge_results(code, runs[code])
            if r[F_LO]["locked"] and r[F_HI]["locked"]:
                marg = adler_margins(2 * f0[code], {f: r[f]["first"]["phase_deg"] for f in r})
                if marg:
                    out.append("h_pct_c%d = %.3f" % (code, 100 * marg[0]))
                    out.append("margin_low_pct_c%d = %.3f" % (code, 100 * marg[1]))
                    out.append("margin_high_pct_c%d = %.3f" % (code, 100 * marg[2]))
        # codes that lock both edges get their 4.88 GHz run, and the three-phase figure
        mids = {code: ex.submit(wake_run, e, code, F_MID, A10, results[code]["noise"],
                                "c%d_mid" % code)
                for code in cand
                if all(results[code]["edges"][f]["locked"] for f in (F_LO, F_HI))}
        for code in cand:
            rc = results[code]
            if code in mids:
                mid, figs, ph = mids[code].result()
                rc["mid"] = (mid, figs)
                phases = {F_LO: rc["edges"][F_LO]["phase"], F_MID: ph,
                          F_HI: rc["edges"][F_HI]["phase"]}
                if mid["locked"] and None not in phases.values():
                    rc["a3"] = adler3(phases)
        # the code that locks more edges; between two that lock both, the larger fitted margin
        best = None
        for code in cand:
            rc = results[code]
            nlock = sum(1 for f in (F_LO, F_HI) if rc["edges"][f]["locked"])
            score = (nlock, min(rc["a3"]["m_low"], rc["a3"]["m_high"]) if rc["a3"] else -1.0)
            if best is None or score > best[0]:
                best = (score, code)
        if best is None:
            out += ["band_locked = 0", "wake_ns_low = %g" % (T_RUN * 1e9),
                    "wake_ns_high = %g" % (T_RUN * 1e9), "margin_pct = -100"]
            print("no code oscillated in the code pick")
        else:
            code = best[1]
            rc = results[code]
            noise = rc["noise"]
            if rc["mid"] is None:
                rc["mid"] = wake_run(e, code, F_MID, A10, noise, "c%d_mid" % code)[:2]
            mid, figs = rc["mid"]
            edges = rc["edges"]
            if not mismatch:
                # the kept code's band edges at further EN phases, each with its own noise
                # draw: an edge's wake is the worst (R6, R13, R24); the -16 dBm runs go to the
                # pool at once
                more_runs = start_edges(ex, e, code, noise, list(range(1, N_DRAWS)))
                # the -16 dBm band's code is picked on its own, as a radio would calibrate it:
                # both codes whose 2 f0 bracket its centre are tried
                runs16 = {}
                for c16 in bracket(f0, F16[1]):
                    if c16 in results:
                        n16 = results[c16]["noise"]
                    else:
                        n16 = tank_noise(e, c16, f0[c16])
                    runs16[c16] = [ex.submit(wake_run, e, c16, f, A16, n16,
                                             "c%d_16_%d" % (c16, i))
                                   for i, f in enumerate(F16)]
            # the edge trials 1 % beyond each band edge, against the 4.88 GHz run's tank (R32)
            a_ref, why = centre_envelope(e, "c%d_mid" % code, mid)
            ref_ns = T_RUN * 1e9
            if a_ref is None and mid["locked"]:
                # the tank still settling at the end of the 4.88 GHz run: one longer run of the
                # same code, noise and draw (T_REF) gives the reference instead, judged alike
                print("reference: %s; a %g ns run of code %d instead" % (why, T_REF * 1e9, code))
                ref = wake_run(e, code, F_MID, A10, noise, "c%d_ref" % code, t_run=T_REF)[0]
                a_ref, why = centre_envelope(e, "c%d_ref" % code, ref)
                ref_ns = T_REF * 1e9
            trials = start_trials(ex, e, code, a_ref) if a_ref else []
            if not mismatch:
                edge_results(code, more_runs, edges=edges)
            band = edges[F_LO]["locked"] and edges[F_HI]["locked"] and mid["locked"]
            out.append("code = %d" % code)
            out.append("band_locked = %d" % (1 if band else 0))
            out.append("noise_draws = %d" % (1 if mismatch else N_DRAWS))
            out.append("en_phases = %d" % (1 if mismatch else N_DRAWS))
            for f, nm in ((F_LO, "wake_ns_low"), (F_HI, "wake_ns_high")):
                w = edges[f]["wake"]
                out.append("%s = %.3f" % (nm, w if w is not None else T_RUN * 1e9))
            for f, nm in ((F_LO, "wake_ns_low"), (F_HI, "wake_ns_high")):
                for k, _, r in sorted(edges[f]["runs"], key=lambda x: x[0]):
                    out.append("%s_ph%d = %.3f" % (nm, k, r["wake_ns"] if r["locked"]
                                                   else T_RUN * 1e9))
            out.append("swing_mvpp = %.1f" % figs["swing_mvpp"])
            out.append("supply_mw = %.3f" % figs["supply_mw"])
            # margins: what the edge trials and the band-edge runs show (R32)
            margins = {}
            if not trials:
                print("no edge trials for code %d: %s" % (code, why))
            else:
                out.append("a_ref_v = %.4f" % a_ref)
                out.append("a_ref_run_ns = %g" % ref_ns)
            for side, f, fut in trials:
                tr = fut.result()
                edge = edges[F_LO if side == "low" else F_HI]["locked"]
                margins[side] = (100 * MARGIN_STEP if tr["locked"] and edge else
                                 0.0 if edge else -100.0)
                out.append("trial_%s_ghz = %.4f" % (side, f * 1e-9))
                out.append("trial_%s_locked = %d" % (side, 1 if tr["locked"] else 0))
                if tr["a_mean_v"] is not None:
                    out.append("trial_%s_a_mean_v = %.4f" % (side, tr["a_mean_v"]))
                if not tr["locked"]:
                    print("edge trial %.4f GHz not locked: %s" % (f * 1e-9, tr["reason"]))
            for side in ("low", "high"):
                margins.setdefault(side, -100.0)
                out.append("margin_%s_pct = %.1f" % (side, margins[side]))
            out.append("margin_pct = %.1f" % min(margins.values()))
            a3 = rc["a3"]
            if a3:
                out.append("h_pct = %.3f" % (100 * a3["h"]))
                out.append("fit_fc_ghz = %.4f" % (a3["fc"] * 1e-9))
                out.append("fit_h_pct = %.3f" % (100 * a3["h"]))
                out.append("fit_margin_low_pct = %.3f" % (100 * a3["m_low"]))
                out.append("fit_margin_high_pct = %.3f" % (100 * a3["m_high"]))
                out.append("fit_margin_pct = %.3f" % (100 * min(a3["m_low"], a3["m_high"])))
            else:
                print("no three-phase fit for code %d (an edge or 4.88 GHz not locked, or no "
                      "stable Adler solution)" % code)
            if not mismatch:
                # the code kept for -16 dBm: one that locks all three points (the -10 dBm
                # code first when both do), else the one that locks more of them
                best16 = None
                for c16, futs in sorted(runs16.items(), key=lambda kv: kv[0] != code):
                    nl = 0
                    for f, fut in zip(F16, futs):
                        res = fut.result()[0]
                        nl += 1 if res["locked"] else 0
                        print("-16 dBm code %d %.2f GHz: %s" % (c16, f * 1e-9, "locked"
                                                               if res["locked"] else
                                                               "not locked"))
                    out.append("band16_points_c%d = %d" % (c16, nl))
                    if best16 is None or nl > best16[0]:
                        best16 = (nl, c16)
                if best16 is None:
                    out.append("band16_locked = 0")
                    print("no code for the -16 dBm band")
                else:
                    out.append("band16_code = %d" % best16[1])
                    out.append("band16_locked = %d" % (1 if best16[0] == len(F16) else 0))
    except SimError as err:
        print("\n".join(out))
        print("lock: simulation failed: %s" % err, file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.modules.setdefault("lock", sys.modules[__name__])   # edgetrial's `import lock`: this one
    sys.exit(main())
